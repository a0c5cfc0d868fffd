* tdc_dllen: DLL enable, qualified by a running bias and VCTRL at its fast end, retimed by DIV
.subckt tdc_dllen VDDA VSSA REQ NBIAS VCTRL CLK RSTB EN

* The ready node falls only while REQ is high, the bias mirror conducts and VCTRL stands within
* 0.40 to 0.45 V of VDDA. The VCTRL device against the reference is a ratioed inverter, so its
* threshold follows the supply, and the common shifts of the n and p thresholds cancel in it. Once
* ready, the hold keeps it while VCTRL falls towards lock, until REQ falls or the bias stops.

* reference pull-up
* 1.5 to 4.2 uA over the corners. Longer devices tracked VDDA more closely but left ready 35 ns
* behind VCTRL, because so little current had to move their channel charge.
XMREF rdyb VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* request
* Holding the node high, rather than opening the stack, keeps the stack charged while REQ is low.
* A switch in the stack shared the node with the discharged stack nodes when REQ rose and set
* ready at once. Minimum size is far stronger than the stack, which it fights only while REQ is low.
XMQ rdyb REQ VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCTRL sense
* L=10 against the reference puts the threshold 0.40 to 0.45 V below VDDA, under the follower's
* top (VDDA - 0.2 V at ss) with room for mismatch
XMV rdyb VCTRL b VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold, minimum, far stronger than the reference, so the node snaps once ready starts to rise
XMH rdyb rdy b VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias sense
* one bias unit, so the stack passes the reference once the bias carries 4 to 5 uA, and drops
* little in series with the VCTRL device
XMB b NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready, minimum inverter into the sampler and the bypass
XMIN rdy rdyb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP rdy rdyb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* retiming
* CLK is DIV, which rises just after a P0 edge, so the PFD opens before the P4 edge of that cycle.
* The sampler's clear holds EN low through reset.
xq VDDA VSSA rdy CLK RSTB EN tdc_sampler
.ends
