* rangmc startup: node currents above the window and latch pull-down leakage
* ----------------------------------------------------------------------------
* startup.sp
* Filter node currents from VCMREF to VDD
* ----------------------------------------------------------------------------

.param vtune_set={vdd/2}
.include harness.spice

vvdd    VDD  0 dc {vdd}
vtest   TEST 0 dc 0

* A capacitor on VCM (0 nF to 100 nF) is open in these DC sweeps, so one run
* covers both ends of its range.

* ----------------------------------------------------------------------------
* Forcing levels
* ----------------------------------------------------------------------------
* frac takes the common level from VCMREF (0) to VDD (1), dm is the deviation
* of each side from it.
vfrac   frac 0 dc 0
vdm     dm   0 dc 0
blev    lev  0 v = v(xdut.vcmref) + v(frac) * (v(VDD) - v(xdut.vcmref))
bhi     hi   0 v = v(lev) + v(dm)
blo     lo   0 v = v(lev) - v(dm)

* inputs, no current in the 50 Ohm legs
vinp    srcp hi dc 0
vinn    srcn lo dc 0

* Each filter node side and each output is held by its own source, so every
* cell sees its inputs and its outputs at the same level and the source reads
* the net current that the node sinks.
vf1p    hi   xdut.v1p dc 0
vf1n    lo   xdut.v1n dc 0
vf2p    hi   xdut.v2p dc 0
vf2n    lo   xdut.v2n dc 0
vf3p    hi   xdut.v3p dc 0
vf3n    lo   xdut.v3n dc 0
vfop    hi   OUTP     dc 0
vfon    lo   OUTN     dc 0

.control
save @n.xdut.xg1.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg1.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg2.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg2.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg3a.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg3a.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg3b.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg3b.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg4.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg4.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg5a.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg5a.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg5b.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg5b.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg6a.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg6a.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xg6b.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xg6b.xmlcn.nsg13_hv_pmos[ids]
save @n.xdut.xbuf.xmlcp.nsg13_hv_pmos[ids] @n.xdut.xbuf.xmlcn.nsg13_hv_pmos[ids]
save lev v(xdut.vcmref)
save i(vf1p) i(vf1n) i(vf2p) i(vf2n) i(vf3p) i(vf3n) i(vfop) i(vfon)

* ----------------------------------------------------------------------------
* Common-mode sweep, VCMREF to VDD
* ----------------------------------------------------------------------------
dc vfrac 0 1 0.01

* Below VCMREF + 0.40 V every follower is inside its window and the CMFB sets
* the node current, so those levels are not judged.
let judged = lev ge (v(xdut.vcmref)[0] + 0.40)
let skip   = 1e6 * (1 - judged)

let sink_v1  = 1e6 * min(i(vf1p), i(vf1n))
let sink_v2  = 1e6 * min(i(vf2p), i(vf2n))
let sink_v3  = 1e6 * min(i(vf3p), i(vf3n))
let sink_out = 1e6 * min(i(vfop), i(vfon))

let sink_v1_ua  = vecmin(sink_v1 + skip)
let sink_v2_ua  = vecmin(sink_v2 + skip)
let sink_v3_ua  = vecmin(sink_v3 + skip)
let sink_out_ua = vecmin(sink_out + skip)
let sink_ua     = min(min(sink_v1_ua, sink_v2_ua), min(sink_v3_ua, sink_out_ua))
let vcmref_v    = v(xdut.vcmref)[0]

echo "vcmref_v = $&vcmref_v"
echo "sink_v1_ua = $&sink_v1_ua"
echo "sink_v2_ua = $&sink_v2_ua"
echo "sink_v3_ua = $&sink_v3_ua"
echo "sink_out_ua = $&sink_out_ua"
echo "sink_ua = $&sink_ua"

* ----------------------------------------------------------------------------
* Differential sweep about VCMREF, 0.40 V per side
* ----------------------------------------------------------------------------
dc vdm -0.40 0.40 0.02

let pull = 0
let pull = max(pull, vecmax(abs(@n.xdut.xg1.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg1.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg2.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg2.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg3a.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg3a.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg3b.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg3b.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg4.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg4.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg5a.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg5a.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg5b.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg5b.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg6a.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg6a.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg6b.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xg6b.xmlcn.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xbuf.xmlcp.nsg13_hv_pmos[ids])))
let pull = max(pull, vecmax(abs(@n.xdut.xbuf.xmlcn.nsg13_hv_pmos[ids])))
let pulldown_ua = 1e6 * pull

echo "pulldown_ua = $&pulldown_ua"
.endc

.end
