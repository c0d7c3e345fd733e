* rangmc VCM pin under its load current
* ----------------------------------------------------------------------------
* vcm.sp
* VCM shift with 20 uA sunk and sourced
* ----------------------------------------------------------------------------

vvdd    VDD  0 dc {vdd}
iref    VDD  IREF dc 50u
xbias   VDD  0 IREF VCM vcmref vbns vbp vbn vcp vbsh bias

* Each load is a resistor to a rail, open until it is sized from the
* unloaded level to draw 20 uA there. The shift then moves the current by
* under 1 percent, and no load can take the pin past a rail.
rsink   VCM  0    1e15
rsource VDD  VCM  1e15

.control
op
let vcm0 = v(VCM)
set vcm0 = "$&vcm0"

let rload = vcm0 / 20u
set rsink = "$&rload"
alter rsink = $rsink
op
let sink = abs(v(VCM) - $vcm0) * 1000
let sink_ua = v(VCM) / $rsink * 1e6
set sink = "$&sink"
echo "sink_ua = $&sink_ua"

alter rsink = 1e15
let rload = (v(VDD) - $vcm0) / 20u
set rsource = "$&rload"
alter rsource = $rsource
op
let source = abs(v(VCM) - $vcm0) * 1000
let source_ua = (v(VDD) - v(VCM)) / $rsource * 1e6
echo "source_ua = $&source_ua"
let shift = max(source, $sink)
echo "vcm_shift_mv = $&shift"
.endc

.end
