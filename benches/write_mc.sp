* write_mc: the write of 1 one cycle after a read of the row, alone, for the mismatch samples

* The full cross slice, so that every sample draws the mismatch of the
* committed slice's devices
Xdut IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE RIN IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE WIN DIN DIN DIN DIN DIN DIN DIN DIN DIN
+ DIN DIN DIN DIN DIN DIN DIN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WEN PCHN VCC VDD VSS lcsram16x16_cross

.include write_cases.sp
.param first_case=1 last_case=1
.end
