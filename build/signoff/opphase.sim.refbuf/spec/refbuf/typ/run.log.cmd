cd /work/main/build/signoff/opphase.sim.refbuf/spec/refbuf/typ && stdbuf -oL ngspice -b /work/main/build/signoff/opphase.sim.refbuf/spec/refbuf/typ/run.sp
