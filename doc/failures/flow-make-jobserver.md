# Flow: the stock flow stops under a parallel make

`make -j 4 datasheet` ran the power bench's own copy of the flow, and the flow stopped in its floorplan step with "No rule to make target .../2_1_floorplan.sdc". The same flow ran clean from `make flow` and from signoff.

flow/flow.py calls the stock flow's make as a child process, and that make took the job server and the -j flag from the make that called it through MAKEFLAGS. The stock flow's makefile is not written for parallel jobs, so two of its steps raced.

The fix clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the environment of the flow's make, so the flow always runs as its own serial make. The flow's own NUM_CORES still sets the threads of each tool.
