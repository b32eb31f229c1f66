* write_mc: the mixed word written one cycle after a write of the opposite word, alone, for the mismatch samples
.include write.sp
* The slowest of the nine writes at the nominal points of the row, ss and sf
* at -40 C 1.08 V (doc/periphery.md, section "The mixed word"); the values
* of the netlist as read are those of this case, so it runs without a reload.
.param first_case=8 last_case=8 value=1 start=2 mixed=1
