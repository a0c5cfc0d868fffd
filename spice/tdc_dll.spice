* tdc_dll: four-phase delay line locked to the clock, with its divider and retimed divider
.subckt tdc_dll VDDA VSSA CLK RSTB EN NBIAS P0 P1 P2 P3 DIV DIVQ VCTRL

* clock buffer, line and phase latches
xbuf CLK VSSA VSSA VDDA VDDA ck sky130_fd_sc_hd__buf_4
xline VDDA VSSA ck VCTRL P0 P1 P2 P3 p4 tdc_line

* loop: latched P4 locks to the next latched P0 edge
xpfd VDDA VSSA P0 p4 EN up upb dn dnb tdc_pfd
xcp VDDA VSSA up upb dn dnb NBIAS vc RSTB tdc_cp
xfol VDDA VSSA vc VCTRL NBIAS tdc_follower

* divider on P0, and its copy retimed by P2
xdiv VDDA VSSA P0 RSTB DIV divb tdc_div2
xrt VDDA VSSA DIV P2 RSTB DIVQ tdc_sampler

* P4 carries what P0 carries (PFD input, divider clock, and in the converter a
* sampler data input and two flop clocks), so the PFD compares equal edges. P1 and P3 get one clock
* load for the divider's and retimer's.
xd4a VDDA VSSA p4 tdc_load
xd4b VDDA VSSA p4 tdc_load
xd4c VDDA VSSA p4 tdc_load
* the dummy sampler's clear is held off: held on with the clock low, its precharge pfet fought the clear
xd4s VDDA VSSA p4 VSSA VDDA d4q tdc_sampler
xd1 VDDA VSSA P1 tdc_load
xd3 VDDA VSSA P3 tdc_load

* estimated wire loads, to be removed once the core is drawn and extracted
cw0 P0 VSSA 20f
cw1 P1 VSSA 20f
cw2 P2 VSSA 20f
cw3 P3 VSSA 20f
cw4 p4 VSSA 20f
cwv VCTRL VSSA 100f
.ends
