cd /work/main/build/signoff/banvern.sim.cell/spec/cell/tt_1v80_27C && stdbuf -oL ngspice -b /work/main/build/signoff/banvern.sim.cell/spec/cell/tt_1v80_27C/run.sp
