# Cost of a frame in chop mode

Chop mode needs two frames for a code and the ripple bench needs a clean frame in each chopper state before its rippled frames, so the frame's cost sets CI's time. One mid-scale frame at tt, run alone as a copy of the conversion bench's deck with `.option acct` while the machine was loaded with other runs, took 29,107 accepted and 2,011 rejected time points (55 a clock), 4.0 Newton iterations each, and 277 s of analysis, of which 152 s was device loading. xtrtol 7 was set. The same frame with a 20 ns maximum step took 23,468 accepted time points and 256 s, less than a tenth saved, so the step stays at 10 ns. The same frame with KLU as the linear solver took 116 s against 122 s for the same deck run beside it, which lies within the spread of a loaded machine, so KLU is not used.

A two-frame conversion took 261 s alone with trtol 1 and 317 to 334 s with xtrtol 7 while ten runs shared eight cores, and a six-frame ripple run took 1,140 to 1,170 s while thirteen runs shared them. In CI's run of commit bed550d, with eight runs on eight cores and nothing else on the machine, a two-frame conversion took 75 to 116 s of analysis and a six-frame ripple run 257 to 538 s, 37 to 90 s a frame, so the figures above, taken on a loaded machine, are 2.1 to 7.5 times what a frame costs on a machine with no other load. The time goes where the first release's did. Every clock edge moves the switches' gate inverters and the bridges, and every falling edge while PHI_STB is high regenerates the comparator's latch, so the slow ramps of the integrator cost little and no phase of the frame is cheap.
