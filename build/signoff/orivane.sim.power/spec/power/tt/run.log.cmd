cd /work/main/build/signoff/orivane.sim.power/spec/power/tt && stdbuf -oL ngspice -b /work/main/build/signoff/orivane.sim.power/spec/power/tt/run.sp
