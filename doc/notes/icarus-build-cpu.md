# One Icarus build for each training

`dewtap/training.py` builds the RTL with cocotb's Icarus runner for every training and for the serializer run, so the model bench builds it twice and the lane bench three times. We measured whether one build for the whole bench run would pay. On this machine a build through the runner (`iverilog -g2012` of the eight RTL files, timescale file included) costs 0.04 to 0.05 CPU seconds, counted as this process's and its children's CPU, in three repeats. A training on the model costs 2.6 to 3.4 CPU seconds (the `training_cpu_seconds` and `training_dll_cpu_seconds` figures of the model bench at tt_025C_1v80, and a training of the test plant), almost all of it the simulation and the cocotb plant. The serializer run costs 2.3 CPU seconds.

One build would therefore save 0.05 CPU seconds in the model bench and 0.1 in the lane bench, against 1472 CPU seconds for the model bench at tt_025C_1v80. That does not pay for a build shared between the runs of a bench, with its risk of running a stale build, so every training still builds in its own folder.
