cd /work/main/build/signoff/quadclk.sim.probe/spec/probe/tt && stdbuf -oL ngspice -b /work/main/build/signoff/quadclk.sim.probe/spec/probe/tt/run.sp
