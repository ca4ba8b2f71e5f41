cd /work/main/build/signoff/brodem.sim.function/spec/function/tt_range_1 && stdbuf -oL ngspice -b /work/main/build/signoff/brodem.sim.function/spec/function/tt_range_1/run.sp
