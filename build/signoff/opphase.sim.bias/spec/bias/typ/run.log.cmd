cd /work/main/build/signoff/opphase.sim.bias/spec/bias/typ && stdbuf -oL ngspice -b /work/main/build/signoff/opphase.sim.bias/spec/bias/typ/run.sp
