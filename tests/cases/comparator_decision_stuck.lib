* Comparator that never decides: set and reset stay low and out stays high
.subckt comparator hold dac latch out vdd vss
rset set vss 1k
rreset reset vss 1k
eout out vss vdd vss 1
.ends comparator
