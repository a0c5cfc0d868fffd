* tdc_pfd: tri-state phase-frequency detector on rising edges, dynamic flops with a one-gate reset
.subckt tdc_pfd VDDA VSSA REF FB EN UP UPB DN DNB

* UP side: xu arms while REF is low, yu falls on the next rising REF edge and stays low, even
* after REF falls, until the reset. The inputs are pulses narrower than the phase errors seen
* during acquisition, so neither side may follow its input level.
* reset and REF in series, so a reset that lands while REF is low does not fight the pull-up
* W=2 arms xu within the low time of the narrowest input pulse, two cell delays at the line's fast
* end (about 210 ps at tt), even when EN releases the reset just as that low time starts. At W=1
* the first FB edge after EN found xd half armed at tt, the PFD saw REF first, and the line stayed
* at its fast end.
XMPU1 ua rst VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU2 xu REF ua VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 clears xu quickly, a third of the reset pulse
XMNU1 xu rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=4 restores yu quickly, which ends the pulse
XMPU4 yu xu VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* REF on top because it arrives last, W=2 pulls yu down fast enough to start the reset early
XMNU2 yu REF bu VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNU3 bu xu VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN side, a copy of the UP side on FB
XMPD1 da rst VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 xd FB da VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND1 xd rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4 yd xd VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND2 yd FB bd VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND3 bd xd VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset: rst = not((yu or yd) and EN), high when both sides have fired or EN is low
* wide series pull-up, the slowest edge of the loop with PMOS thresholds near 1 V
XMPR1 cr yu VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPR2 rst yd cr VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* EN low forces the reset on, minimum size as it is not in the timing path
XMPR3 rst EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small pull-down: its edge only has to come before the next input edge, and it loads yu and yd little
XMNR1 rst yu dr VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR2 rst yd dr VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR3 dr EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
* Each pump source is steered by a pair of switches: the dummy one opens a stage before the main
* one closes, and closes a stage before the main one opens. UP's main switch takes UPB (stage 2)
* and DN's takes DN (stage 3), so both sides see the same gap and overlap and deliver the same
* charge for the same width.
* n=1 p=2 inverters: sharp switch-gate edges keep the switch thresholds from skewing the widths
XMNU4 UP yu VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU5 UP yu VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* UPB: W=3 pull-down against a W=1 pull-up, so the inverter switches low and UPB falls early.
* UP's dummy switch lets go as soon as UP passes about 0.6 V, and at 1.62 V the main switch
* followed a stage later, so both UP switches were off for about 40 ps and su rose by 0.1 V.
* The W=1 pull-up delays the opening of the main switch.
XMNU5 UPB UP VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPU6 UPB UP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DN side
XMND4 dnx yd VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD5 dnx yd VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND5 DNB dnx VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD6 DNB dnx VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DN: a W=0.5 pull-down lets DN fall late, so DN's main switch opens only after its dummy has taken
* over. This restores the DN charge at 1.8 and 1.98 V that the faster UPB takes from the balance.
XMND6 DN DNB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD7 DN DNB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
