* ----------------------------------------------------------------------------
* rangmc.spice
* Third-order Chebyshev Gm-C low-pass filter macro
* ----------------------------------------------------------------------------

.subckt rangmc VDD VSS INP INN OUTP OUTN VCM VTUNE IREF TEST SLICE

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias   VDD VSS IREF VCM vcmref vbns vbp vbn vcp vbsh bias

* ----------------------------------------------------------------------------
* First-order section, node v1
* ----------------------------------------------------------------------------
* G1 feeds v1 from the inputs, G2 damps v1 (outputs crossed)
xg1     VDD VSS INP  INN  v1p  v1n  VTUNE vcmref vbp vbn vcp vbsh gm
xg2     VDD VSS v1p  v1n  v1n  v1p  VTUNE vcmref vbp vbn vcp vbsh gm

* ----------------------------------------------------------------------------
* Tow-Thomas biquad, nodes v2 and v3
* ----------------------------------------------------------------------------
* G3 and G5 are two unit cells each, so Q comes from cell counts
xg3a    VDD VSS v1p  v1n  v2p  v2n  VTUNE vcmref vbp vbn vcp vbsh gm
xg3b    VDD VSS v1p  v1n  v2p  v2n  VTUNE vcmref vbp vbn vcp vbsh gm

* G4 damps v2; testsw swaps its inputs in TEST mode
xg4     VDD VSS g4p  g4n  v2n  v2p  VTUNE vcmref vbp vbn vcp vbsh gm

xg5a    VDD VSS v2p  v2n  v3p  v3n  VTUNE vcmref vbp vbn vcp vbsh gm
xg5b    VDD VSS v2p  v2n  v3p  v3n  VTUNE vcmref vbp vbn vcp vbsh gm

* G6 closes the loop from v3 back to v2 (outputs crossed)
xg6a    VDD VSS v3p  v3n  v2n  v2p  VTUNE vcmref vbp vbn vcp vbsh gm
xg6b    VDD VSS v3p  v3n  v2n  v2p  VTUNE vcmref vbp vbn vcp vbsh gm

* ----------------------------------------------------------------------------
* Node capacitors
* ----------------------------------------------------------------------------
* The prototype asks for C1 = Ca = 1.8636 G/wc and Cb = 2.5594 G/wc per
* side in all, cells and wires included. Besides its MIM, v1 carries about
* 0.69 pF of the extracted cells and wires per side and v2 about 2.1 pF,
* five cell outputs among it, as found from the shift of the real pole and
* of the biquad's w0 with the MIM size in AC runs at tt and 27 C. The
* biquad's capacitors sit on about 0.5 kOhm of rsil, whose lead offsets the
* cells' excess phase; rsil is used because its resistance rises with
* temperature as the cells' lag does. C1, Ca, Cb and the lead length were
* chosen together for the least worst ripple over the corners,
* temperatures, both settings and both supply ends (rangmc passband ripple
* over the corners, section 6).
xc1p    v1p VSS cap_cmim w=36.4u l=36.4u
xc1n    v1n VSS cap_cmim w=36.4u l=36.4u
xcap    v2p cap cap_cmim w=26.5u l=26.5u
xcan    v2n can cap_cmim w=26.5u l=26.5u
xcbp    v3p cbp cap_cmim w=47.0u l=47.0u
xcbn    v3n cbn cap_cmim w=47.0u l=47.0u
xrsap   cap VSS VSS rsil w=1u l=70u b=0 m=1
xrsan   can VSS VSS rsil w=1u l=70u b=0 m=1
xrsbp   cbp VSS VSS rsil w=1u l=70u b=0 m=1
xrsbn   cbn VSS VSS rsil w=1u l=70u b=0 m=1

* ----------------------------------------------------------------------------
* Wire loads between cells
* ----------------------------------------------------------------------------
xw1p    v1p  VSS cparasitic c=30f
xw1n    v1n  VSS cparasitic c=30f
xw2p    v2p  VSS cparasitic c=40f
xw2n    v2n  VSS cparasitic c=40f
xw3p    v3p  VSS cparasitic c=40f
xw3n    v3n  VSS cparasitic c=40f
xw4p    g4p  VSS cparasitic c=10f
xw4n    g4n  VSS cparasitic c=10f
xwop    OUTP VSS cparasitic c=20f
xwon    OUTN VSS cparasitic c=20f

* ----------------------------------------------------------------------------
* Test mode and output
* ----------------------------------------------------------------------------
xtest   VDD VSS TEST v2p v2n g4p g4n vbns testsw
xslice  VDD VSS TEST v3p v3n SLICE vbns slicer
xbuf    VDD VSS v3p  v3n  OUTP OUTN vcmref vbp vbn vcp vbsh gmbuf

.ends rangmc
