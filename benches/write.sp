* write: each value written over the opposite one in row 15 of the cross slice, from three starts

* The write benches' slice, whose idle rows' WWL drivers have no pull-up;
* the writes of row 15 never turn those on.
Xdut IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE RIN IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE WIN DIN DIN DIN DIN DIN DIN DIN DIN DIN
+ DIN DIN DIN DIN DIN DIN DIN DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 WEN PCHN VCC VDD VSS lcsram16x16_write_cross

.include write_cases.sp
.end
