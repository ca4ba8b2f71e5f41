cd /work/main/build/signoff/brodem.sim.function/spec/function/tt_range_0 && stdbuf -oL ngspice -b /work/main/build/signoff/brodem.sim.function/spec/function/tt_range_0/run.sp
