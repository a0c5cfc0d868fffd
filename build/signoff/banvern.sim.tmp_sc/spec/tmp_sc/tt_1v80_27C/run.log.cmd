cd /work/main/build/signoff/banvern.sim.tmp_sc/spec/tmp_sc/tt_1v80_27C && stdbuf -oL ngspice -b /work/main/build/signoff/banvern.sim.tmp_sc/spec/tmp_sc/tt_1v80_27C/run.sp
