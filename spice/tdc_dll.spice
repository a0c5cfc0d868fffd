* tdc_dll: four-phase delay line locked to the clock, with its divider and retimed divider
.subckt tdc_dll VDDA VSSA CLK RSTB EN NBIAS P0 P1 P2 P3 DIV DIVQ VCTRL

* clock buffer and P0 cell
xbuf CLK VSSA VSSA VDDA VDDA ck sky130_fd_sc_hd__buf_4
x0 VDDA VSSA ck c0 VCTRL tdc_dcell

* line, one instance per cell so that each draws its own mismatch; every cell drives only the
* next cell and its phase buffer, as a Vernier cell drives the next cell and an arbiter input
x1 VDDA VSSA c0 c1 VCTRL tdc_dcell
x2 VDDA VSSA c1 c2 VCTRL tdc_dcell
x3 VDDA VSSA c2 c3 VCTRL tdc_dcell
x4 VDDA VSSA c3 c4 VCTRL tdc_dcell
xb0 VDDA VSSA c0 P0 tdc_pbuf
xb1 VDDA VSSA c1 P1 tdc_pbuf
xb2 VDDA VSSA c2 P2 tdc_pbuf
xb3 VDDA VSSA c3 P3 tdc_pbuf
xb4 VDDA VSSA c4 p4 tdc_pbuf

* loop: buffered P4 locks to the next buffered P0 edge
xpfd VDDA VSSA P0 p4 EN up upb dn dnb tdc_pfd
xcp VDDA VSSA up upb dn dnb NBIAS vc RSTB tdc_cp
xfol VDDA VSSA vc VCTRL NBIAS tdc_follower

* divider on P0, and its copy retimed by P2
xdiv VDDA VSSA P0 RSTB DIV divb tdc_div2
xrt VDDA VSSA DIV P2 RSTB DIVQ tdc_sampler

* Buffered P4 carries what buffered P0 carries (PFD input, divider clock, and in the converter a
* sampler data input and two flop clocks), so the PFD compares equal edges. P1 and P3 get one clock
* load for the divider's and retimer's.
xd4a VDDA VSSA p4 tdc_load
xd4b VDDA VSSA p4 tdc_load
xd4c VDDA VSSA p4 tdc_load
xd4s VDDA VSSA p4 VSSA VSSA d4q tdc_sampler
xd1 VDDA VSSA P1 tdc_load
xd3 VDDA VSSA P3 tdc_load

* estimated wire loads, to be removed once the core is drawn and extracted
cwc0 c0 VSSA 10f
cwc1 c1 VSSA 10f
cwc2 c2 VSSA 10f
cwc3 c3 VSSA 10f
cwc4 c4 VSSA 10f
cw0 P0 VSSA 20f
cw1 P1 VSSA 20f
cw2 P2 VSSA 20f
cw3 P3 VSSA 20f
cw4 p4 VSSA 20f
cwv VCTRL VSSA 100f
.ends
