* ----------------------------------------------------------------------------
* harness.spice
* rangmc with its bench sources and loads
* ----------------------------------------------------------------------------
* The deck that includes this file supplies the sources vvdd (VDD), vtest
* (TEST), vinp and vinn (signal, from node cm to srcp and srcn) and the
* parameter vtune_set. A deck that loads VCM with a capacitor adds it itself.

.include ../spice/rangmc.spice

xdut    VDD 0 INP INN OUTP OUTN VCM VTUNE IREF testpin SLICE rangmc

* ----------------------------------------------------------------------------
* Inputs at V(VCM) through 50 Ohm per leg
* ----------------------------------------------------------------------------
ecm     cm   0 VCM 0 1
rsrcp   srcp INP 50
rsrcn   srcn INN 50

* ----------------------------------------------------------------------------
* Controls and reference
* ----------------------------------------------------------------------------
* VTUNE and IREF are scaled by the supply, so they rise with a supply ramp
* and stand at their set values once VDD has settled.
vtune   tuneset 0       dc {vtune_set}
btune   tune    0       v = v(tuneset) * v(VDD) / {vdd}
rtune   tune    VTUNE   1k
biref   VDD     IREF    i = 50u * v(VDD) / {vdd}
rtest   TEST    testpin 1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xrl     OUTP OUTN 0 rppd w=2u l=4.99u b=0 m=1
xclp    OUTP 0 cap_cmim w=36.5u l=36.5u
xcln    OUTN 0 cap_cmim w=36.5u l=36.5u
xcsl    SLICE 0 cap_cmim w=11.5u l=11.5u

* VCM sinks 20 uA through a mirror of kit nMOS, whose output falls to zero
* with its drain, so the load never pulls VCM below ground. The mirror's
* reference returns to ground and is not part of the supply current.
xmsink  VCM     sinkgate 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
xmsinkd sinkgate sinkgate 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
bsink   0       sinkgate i = 20u * v(VDD) / {vdd}
