* tdc_cp: 23 uA charge pump with drain switches, a buffered dummy branch and the 0.66 pF loop capacitor
.subckt tdc_cp VDDA VSSA UP UPB DN DNB NBIAS VC RSTB

* Both sources run all the time. Each pulse steers one of them between VC and vx, and the buffer
* holds vx at VC, so the source drains never jump and share no charge with VC.

* UP source bias
* The PMOS reference is not diode-connected. A follower sets pb from m, so the reference devices
* sit near 1.1 V drain voltage, close to VC at lock, and the UP and DN sources then carry the same
* channel-length error there. Diode-connected, the reference would sit 0.4 V from ground (the pfet
* threshold is near 1 V) and UP would come out 4% low.
* the NMOS source's unit, about 11.5 uA
XMNB m NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the PMOS source's unit, W/L=8 keeps its saturation voltage low enough for VC at lock at ss
* (1.1 V under a 1.62 V supply); at W/L=4 UP fell short there and the phase error reached 20 ps
XMPB m pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wide follower, low output resistance keeps the pb pole far above the loop's crossover
XMF VDDA m pb VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* follower load, 20 uA, so pb slews to its level within about 20 ns of power-up
XMNF pb NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the m loop, to VDDA so pb rides on supply ripple with the PMOS sources
XCM m VDDA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mult=1

* current sources, two units each, about 23 uA, the NMOS at L=4 for a smaller channel-length error
XMPS su pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNS sd NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switches
* Low-threshold PMOS, because its source sits near VC: at ss VC locks near 1.06 V, where a
* standard PMOS switch (threshold near 1 V) barely conducts and the line locked 20 ps off.
XMPU su UPB VC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPX su UP vx VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS at W=1 drops about 30 mV at 20 uA
XMNU VC DN sd VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX vx DNB sd VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unity-gain buffer, vx follows VC
* 20 uA tail, enough for one source while the other is steered to VC
XMT tail NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=1 pair for gain, so vx stays within a few mV of VC
XMI1 o1 VC tail VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 vx vx tail VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low-threshold mirror. A standard PMOS diode sits about 1 V below VDDA at ss and -20 C, which
* pushed XMI1 into triode once VC passed 1.05 V, and vx then fell 60 mV short of VC at 1.2 V.
* L=4 keeps o1 lower at 1.98 V, which nearly halves the buffer's offset at ff.
XML1 o1 o1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 vx o1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 200 fF holds vx through a steering step faster than the buffer
XCX vx VSSA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1

* loop capacitor, 0.66 pF: 23 uA then moves VC 35 mV per ns of pulse. The line's gain is about
* 3 ns/V, and with 0.33 pF the lag of the follower and the cells' bias let the line overshoot by
* half a cell.
XCL VC VSSA sky130_fd_pr__cap_mim_m3_1 W=18.1 L=18.1 mult=1

* reset: VC held at VDDA, the line's fast end
* W=2 charges the loop capacitor to VDDA within about 0.3 ns, and leaks only picoamperes into VC at lock
XMPR VC RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
