* rangmc function: start-up from a supply ramp and passband gain
* ----------------------------------------------------------------------------
* function.sp
* Whole filter from power-up, 2 MHz gain
* ----------------------------------------------------------------------------

.param vtune_set={vdd/2}
.param vcm_cap=1e-18
.include harness.spice

* ----------------------------------------------------------------------------
* Supply ramp, controls and VCM load
* ----------------------------------------------------------------------------
vvdd    VDD  0 pwl(0 0 1u {vdd})
vtest   TEST 0 dc 0
cvcm    VCM  0 {vcm_cap}

* Both inputs are taken to VDD from 2 us to 2.5 us and back, to show that no
* node common mode latches after a common-mode burst.
vburst  burst 0 pwl(0 0 2u 0 2.02u 1 2.5u 1 2.52u 0)
bcmp    cmp  cm  v = v(burst) * (v(VDD) - v(cm))
bcmn    cmn  cm  v = v(burst) * (v(VDD) - v(cm))

* 2 MHz, 250 mV peak differential, after recovery
vinp    srcp cmp dc 0 sin(0  0.125 2meg 4u)
vinn    srcn cmn dc 0 sin(0 -0.125 2meg 4u)

.control
save v(INP) v(INN) v(OUTP) v(OUTN) v(xdut.vcmref) v(VCM)
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n)
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* VCM unloaded: tone from 5 us to 7 us
* ----------------------------------------------------------------------------
tran 1n 7u 0 2n uic
let vin  = v(INP) - v(INN)
let vout = v(OUTP) - v(OUTN)
wrdata function_tone.txt vin vout

* ----------------------------------------------------------------------------
* VCM on 100 nF: node common modes after the burst
* ----------------------------------------------------------------------------
* The VCM driver charges 100 nF at about 6 mV/us, so VCM and the inputs
* stay near ground through this run and the tone is not measured. The run
* shows that every node comes up at its CMFB level while they do.
alterparam vcm_cap=100n
reset
tran 2n 3.5u 0 10n uic
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2 - v(xdut.vcmref)
let cm2 = (v(xdut.v2p) + v(xdut.v2n)) / 2 - v(xdut.vcmref)
let cm3 = (v(xdut.v3p) + v(xdut.v3n)) / 2 - v(xdut.vcmref)
let vcm = v(VCM)
wrdata function_load.txt cm1 cm2 cm3 vcm
.endc

.end
