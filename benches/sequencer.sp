* sequencer: tautbias_seq in Icarus through d_cosim, outputs on VDDD standard cells
* The deck compiles the RTL into seq.vvp in its run folder before the first analysis:
*   shell iverilog -g2012 -o seq.vvp $ROOT/rtl/tautbias_seq.sv

.subckt sequencer CLK RST_N PD STANDBY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDD VSS
+ EN_BIAS EN_BIASB EN_OTA EN_OTAB EN_DRIVE EN_DRIVEB
+ CODE_Q0 CODE_QB0 CODE_Q1 CODE_QB1 CODE_Q2 CODE_QB2 CODE_Q3 CODE_QB3 CODE_Q4 CODE_QB4 CODE_Q5 CODE_QB5
+ TRIM_Q0 TRIM_QB0 TRIM_Q1 TRIM_QB1 TRIM_Q2 TRIM_QB2 TRIM_Q3 TRIM_QB3 TRIM_Q4 TRIM_QB4
+ READY READYB SB_ON SB_ONB PARK PARKB params: output_delay=1n

* inputs and outputs in the module's declaration order, vectors MSB first
* Node names are not case-sensitive, so no digital node may share a name with
* a port: a digital node named standby was the STANDBY pin itself, and the
* module saw that input as unknown throughout.
ain [CLK RST_N PD STANDBY CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+ [clock reset_n power_down standby_in code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0] sequencer_input
aseq [clock reset_n power_down standby_in code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [bias_on ota_on drive_on code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 ready_out standby_on park_on]
+ sequencer_rtl
aout [bias_on ota_on drive_on code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 ready_out standby_on park_on]
+ [bias ota drive b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ready_q standby_q park_q] sequencer_output

* The bridges default to 1 ns delays and edges, a sixth of a clock period,
* so they are set to 100 ps here.
* Icarus cannot step back. When an output changes inside an analog step
* longer than output_delay, d_cosim cuts the step back to that change, and if
* the solver then stops short of it the run ends in a time reversal (burst
* bench, EN_DRIVE of the first wake at tt, with 1 ps). A bench whose largest
* step is no longer than output_delay never has its steps cut. The default of
* 1 ns serves the startup bench, whose steps reach 5 ns: with 1 ps it ended in
* a time reversal at tt once EN_OTA came one cycle after EN_BIAS, and with
* 5 ns in "timestep too small".
.model sequencer_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["seq.vvp"] delay={output_delay}
.model sequencer_output dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* output buffers on VDDD, as the synthesized block drives the level shifters
xbias EN_BIAS bias VDDD VSS sg13g2_buf_1
xbiasb EN_BIASB bias VDDD VSS sg13g2_inv_1
xota EN_OTA ota VDDD VSS sg13g2_buf_1
xotab EN_OTAB ota VDDD VSS sg13g2_inv_1
xdrive EN_DRIVE drive VDDD VSS sg13g2_buf_1
xdriveb EN_DRIVEB drive VDDD VSS sg13g2_inv_1
xq0 CODE_Q0 b0 VDDD VSS sg13g2_buf_1
xqb0 CODE_QB0 b0 VDDD VSS sg13g2_inv_1
xq1 CODE_Q1 b1 VDDD VSS sg13g2_buf_1
xqb1 CODE_QB1 b1 VDDD VSS sg13g2_inv_1
xq2 CODE_Q2 b2 VDDD VSS sg13g2_buf_1
xqb2 CODE_QB2 b2 VDDD VSS sg13g2_inv_1
xq3 CODE_Q3 b3 VDDD VSS sg13g2_buf_1
xqb3 CODE_QB3 b3 VDDD VSS sg13g2_inv_1
xq4 CODE_Q4 b4 VDDD VSS sg13g2_buf_1
xqb4 CODE_QB4 b4 VDDD VSS sg13g2_inv_1
xq5 CODE_Q5 b5 VDDD VSS sg13g2_buf_1
xqb5 CODE_QB5 b5 VDDD VSS sg13g2_inv_1
xt0 TRIM_Q0 t0 VDDD VSS sg13g2_buf_1
xtb0 TRIM_QB0 t0 VDDD VSS sg13g2_inv_1
xt1 TRIM_Q1 t1 VDDD VSS sg13g2_buf_1
xtb1 TRIM_QB1 t1 VDDD VSS sg13g2_inv_1
xt2 TRIM_Q2 t2 VDDD VSS sg13g2_buf_1
xtb2 TRIM_QB2 t2 VDDD VSS sg13g2_inv_1
xt3 TRIM_Q3 t3 VDDD VSS sg13g2_buf_1
xtb3 TRIM_QB3 t3 VDDD VSS sg13g2_inv_1
xt4 TRIM_Q4 t4 VDDD VSS sg13g2_buf_1
xtb4 TRIM_QB4 t4 VDDD VSS sg13g2_inv_1
xready READY ready_q VDDD VSS sg13g2_buf_1
xreadyb READYB ready_q VDDD VSS sg13g2_inv_1
xsb SB_ON standby_q VDDD VSS sg13g2_buf_1
xsbb SB_ONB standby_q VDDD VSS sg13g2_inv_1
xpark PARK park_q VDDD VSS sg13g2_buf_1
xparkb PARKB park_q VDDD VSS sg13g2_inv_1

.ends sequencer
