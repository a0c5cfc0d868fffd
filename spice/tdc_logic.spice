* tdc_logic: conversion logic (rtl/tdc_ctrl.sv) in d_cosim, behind kit buffers and bridges
.subckt tdc_logic VDDD VSSD RSTB DIV DIVQ START_Q STOPG SEL0 SEL1 SEL2 SEL3 ARB0 ARB1 ARB2 ARB3
+ LAPA0 LAPA1 LAPB0 LAPB1 CARRY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+ CODE11 VALID OVF MISS READY DLL_EN GATE_CLRB vlogic=1.8

* input buffers
xbi_rstb RSTB VSSD VSSD VDDD VDDD rstb_a sky130_fd_sc_hd__buf_2
xbi_div DIV VSSD VSSD VDDD VDDD div_a sky130_fd_sc_hd__buf_2
xbi_divq DIVQ VSSD VSSD VDDD VDDD divq_a sky130_fd_sc_hd__buf_2
xbi_start_q START_Q VSSD VSSD VDDD VDDD start_q_a sky130_fd_sc_hd__buf_2
xbi_stopg STOPG VSSD VSSD VDDD VDDD stopg_a sky130_fd_sc_hd__buf_2
xbi_sel0 SEL0 VSSD VSSD VDDD VDDD sel0_a sky130_fd_sc_hd__buf_2
xbi_sel1 SEL1 VSSD VSSD VDDD VDDD sel1_a sky130_fd_sc_hd__buf_2
xbi_sel2 SEL2 VSSD VSSD VDDD VDDD sel2_a sky130_fd_sc_hd__buf_2
xbi_sel3 SEL3 VSSD VSSD VDDD VDDD sel3_a sky130_fd_sc_hd__buf_2
xbi_arb0 ARB0 VSSD VSSD VDDD VDDD arb0_a sky130_fd_sc_hd__buf_2
xbi_arb1 ARB1 VSSD VSSD VDDD VDDD arb1_a sky130_fd_sc_hd__buf_2
xbi_arb2 ARB2 VSSD VSSD VDDD VDDD arb2_a sky130_fd_sc_hd__buf_2
xbi_arb3 ARB3 VSSD VSSD VDDD VDDD arb3_a sky130_fd_sc_hd__buf_2
xbi_lapa0 LAPA0 VSSD VSSD VDDD VDDD lapa0_a sky130_fd_sc_hd__buf_2
xbi_lapa1 LAPA1 VSSD VSSD VDDD VDDD lapa1_a sky130_fd_sc_hd__buf_2
xbi_lapb0 LAPB0 VSSD VSSD VDDD VDDD lapb0_a sky130_fd_sc_hd__buf_2
xbi_lapb1 LAPB1 VSSD VSSD VDDD VDDD lapb1_a sky130_fd_sc_hd__buf_2
xbi_carry CARRY VSSD VSSD VDDD VDDD carry_a sky130_fd_sc_hd__buf_2

* into the logic
ain [ rstb_a div_a divq_a start_q_a stopg_a sel0_a sel1_a sel2_a sel3_a arb0_a arb1_a arb2_a
+ arb3_a lapa0_a lapa1_a lapb0_a lapb1_a carry_a ]
+ [ rstb_d div_d divq_d start_q_d stopg_d sel0_d sel1_d sel2_d sel3_d arb0_d arb1_d arb2_d arb3_d
+ lapa0_d lapa1_d lapb0_d lapb1_d carry_d ] tdc_logic_in
.model tdc_logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=2p fall_delay=2p

* d_cosim connects each vector from its most significant bit down
alogic [ carry_d lapb1_d lapb0_d lapa1_d lapa0_d arb3_d arb2_d arb1_d arb0_d sel3_d sel2_d sel1_d
+ sel0_d stopg_d start_q_d divq_d div_d rstb_d ]
+ [ gate_clrb_d dll_en_d ready_d miss_d ovf_d valid_d code11_d code10_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d ] tdc_ctrl_cosim
.model tdc_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/tdc_ctrl_cosim.so" delay=2p

* out of the logic; the code and status pins feed the chip's digital side, not an analog
* block, so only DLL_EN and GATE_CLRB, which drive transistors, pass a kit buffer
aout [ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d code10_d
+ code11_d valid_d ovf_d miss_d ready_d dll_en_d gate_clrb_d ]
+ [ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10
+ CODE11 VALID OVF MISS READY dll_en_a gate_clrb_a ] tdc_logic_out
.model tdc_logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=5p t_fall=5p

* output buffers
xbo_dll_en dll_en_a VSSD VSSD VDDD VDDD DLL_EN sky130_fd_sc_hd__buf_2
xbo_gate_clrb gate_clrb_a VSSD VSSD VDDD VDDD GATE_CLRB sky130_fd_sc_hd__buf_2
.ends
