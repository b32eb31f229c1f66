* write_mc: the write of 1 one cycle after a read of the row, alone, for the mismatch samples
.include write.sp
.param first_case=1 last_case=1
