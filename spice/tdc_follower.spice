* tdc_follower: NMOS-input five-transistor OTA in unity gain, VC to VCTRL
.subckt tdc_follower VDDA VSSA VIN VOUT NBIAS

* input pair, VOUT fed back to the inverting side
* wide and short, so the pair sits near weak inversion for gm into the 4 to 5 pF VCTRL load
* while the Cgd that couples the supply-following mirror node into VC stays small
XM1 d1 VIN t VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.25 nf=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 VOUT VOUT t VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.25 nf=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
* L = 0.2 keeps VSG at 1.0 V at ss, so the input pair keeps 0.17 V of VDS at VIN = 1.25 V.
* L = 0.15 gains little headroom and has several times the output conductance, which passes
* supply ripple straight to VCTRL.
XM3 d1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.2 nf=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 VOUT d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.2 nf=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail
* eight unit mirrors, 80 uA
XM5 t NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
