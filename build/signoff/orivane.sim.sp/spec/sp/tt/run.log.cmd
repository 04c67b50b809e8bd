cd /work/main/build/signoff/orivane.sim.sp/spec/sp/tt && stdbuf -oL ngspice -b /work/main/build/signoff/orivane.sim.sp/spec/sp/tt/run.sp
