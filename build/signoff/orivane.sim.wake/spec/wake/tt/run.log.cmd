cd /work/main/build/signoff/orivane.sim.wake/spec/wake/tt && stdbuf -oL ngspice -b /work/main/build/signoff/orivane.sim.wake/spec/wake/tt/run.sp
