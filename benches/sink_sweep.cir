* sink sweep: M1 group current against gate voltage at VDS = VLOW

.include $ROOT/benches/parts.sp
.param code=0

* references and DAC at the corner, running, for VLOW and the code-to-gate map
xiref iref 0 iref_source
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbb0 bb0 0 {vdd}
vbb1 bb1 0 {vdd}
vbb2 bb2 0 {vdd}
vbb3 bb3 0 {vdd}
vbb4 bb4 0 {vdd}
vbb5 bb5 0 {vdd}
xbias iref en enb ibdac ibota vcas vpre vdd 0 bias
xvlow vlow 0 ibdac ioffr en enb vdd vdd vdd vdd 0 vdd 0 vlow
xoffset ioff ioffr ibdac en enb vdd 0 offset
xdac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 en enb en enb ibdac ioff vsink tap1 tap2 tap3 0 vdd 0 dac

* sink alone: gate and taps forced at the string ratios of cells/dac.sp, drain at
* VLOW, M2 off
vgate gate 0 1
etap1 gtap1 0 gate 0 0.4303
etap2 gtap2 0 gate 0 0.8213
etap3 gtap3 0 gate 0 0.9337
vdrain drain 0 0.1
xsink out drain 0 off vcas vpre gate gtap1 gtap2 gtap3 vdd 0 0 vdd 0 mid sink
vout out 0 1.5
voff off 0 0

.control
set num_threads=1

* gate voltage and VLOW at codes 0, 1, 31 and 32
op
set supply = "$&v(vdd)"
set vlow0 = "$&v(vlow)"
set vg0 = "$&v(vsink)"
alter vb0 dc = $supply
alter vbb0 dc = 0
op
set vg1 = "$&v(vsink)"
foreach bit 1 2 3 4
  alter vb$bit dc = $supply
  alter vbb$bit dc = 0
end
op
set vg31 = "$&v(vsink)"
foreach bit 0 1 2 3 4
  alter vb$bit dc = 0
  alter vbb$bit dc = $supply
end
alter vb5 dc = $supply
alter vbb5 dc = 0
op
set vg32 = "$&v(vsink)"

* the sweep, with the drain at this corner's VLOW
alter vdrain dc = $vlow0
dc vgate 0 2.6 0.005
let isink = -i(vdrain)
meas dc i0 find isink at=$vg0
meas dc i1 find isink at=$vg1
meas dc i31 find isink at=$vg31
meas dc i32 find isink at=$vg32
let step_ratio = (i1 - i0) / (i32 - i31)
let vlow_mv = $vlow0 * 1000
let i0_ma = i0 * 1000
let lsb_ua = (i32 - i31) * 1e6
echo "vlow_mv = $&vlow_mv"
echo "vg0_v = $vg0"
echo "vg32_v = $vg32"
echo "i0_ma = $&i0_ma"
echo "lsb_ua = $&lsb_ua"
echo "step_ratio = $&step_ratio"
.endc
.end
