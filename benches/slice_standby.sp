* Standby levels of the word and bit lines of lcsram16x16_cross, as nodesets

* The slice's operating point at -40 C fails the plain Newton iteration from
* the kit's starting guesses and needs about 600 iterations of gmin stepping,
* which also drops every other nodeset of the deck. From these levels it
* converges in a few dozen. The levels are only a starting guess, so RBL
* takes the nominal 1.2 V at every corner, and the values are written out
* because ngspice refuses an expression on a node that a stand-in lacks.
.nodeset v(xdut.rwl0)=0.3 v(xdut.rwl1)=0.3 v(xdut.rwl2)=0.3 v(xdut.rwl3)=0.3 v(xdut.rwl4)=0.3 v(xdut.rwl5)=0.3 v(xdut.rwl6)=0.3 v(xdut.rwl7)=0.3
.nodeset v(xdut.rwl8)=0.3 v(xdut.rwl9)=0.3 v(xdut.rwl10)=0.3 v(xdut.rwl11)=0.3 v(xdut.rwl12)=0.3 v(xdut.rwl13)=0.3 v(xdut.rwl14)=0.3 v(xdut.rwl15)=0.3
.nodeset v(xdut.wwl0)=0 v(xdut.wwl1)=0 v(xdut.wwl2)=0 v(xdut.wwl3)=0 v(xdut.wwl4)=0 v(xdut.wwl5)=0 v(xdut.wwl6)=0 v(xdut.wwl7)=0
.nodeset v(xdut.wwl8)=0 v(xdut.wwl9)=0 v(xdut.wwl10)=0 v(xdut.wwl11)=0 v(xdut.wwl12)=0 v(xdut.wwl13)=0 v(xdut.wwl14)=0 v(xdut.wwl15)=0
.nodeset v(xdut.wbl0)=0.3 v(xdut.wbl1)=0.3 v(xdut.wbl2)=0.3 v(xdut.wbl3)=0.3 v(xdut.wbl4)=0.3 v(xdut.wbl5)=0.3 v(xdut.wbl6)=0.3 v(xdut.wbl7)=0.3
.nodeset v(xdut.wbl8)=0.3 v(xdut.wbl9)=0.3 v(xdut.wbl10)=0.3 v(xdut.wbl11)=0.3 v(xdut.wbl12)=0.3 v(xdut.wbl13)=0.3 v(xdut.wbl14)=0.3 v(xdut.wbl15)=0.3
.nodeset v(xdut.rbl0)=1.2 v(xdut.rbl1)=1.2 v(xdut.rbl2)=1.2 v(xdut.rbl3)=1.2 v(xdut.rbl4)=1.2 v(xdut.rbl5)=1.2 v(xdut.rbl6)=1.2 v(xdut.rbl7)=1.2
.nodeset v(xdut.rbl8)=1.2 v(xdut.rbl9)=1.2 v(xdut.rbl10)=1.2 v(xdut.rbl11)=1.2 v(xdut.rbl12)=1.2 v(xdut.rbl13)=1.2 v(xdut.rbl14)=1.2 v(xdut.rbl15)=1.2
