* write_mc: the write of 1 one cycle after a read of the row, alone, for the mismatch samples
.include write.sp
.param first_case=1 last_case=1
* A 40 ps step gives every sample within 3.4 ps of its 20 ps figure, so a
* sample within 20 ps of the 2.0 ns limit is run again at 20 ps and the
* verdict is always that of the 20 ps step (doc/periphery.md).
.param coarse_step=40p refine_at=2 refine_band=0.02
