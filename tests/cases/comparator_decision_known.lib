* Known comparator for comparator_decision
* While latch is high, set (hold above dac by more than -offset) or reset rises with a 2 ns time
* constant. q copies set and clears on reset, and keeps its level while both are low. The deck
* sets offset.
.subckt comparator hold dac latch out vdd vss
bset set_source vss v = (v(latch, vss) > v(vdd, vss)/2) && (v(hold, dac) + offset > 0) ? v(vdd, vss) : 0
rset set_source set 1k
cset set vss 2p
breset reset_source vss v = (v(latch, vss) > v(vdd, vss)/2) && (v(hold, dac) + offset <= 0) ? v(vdd, vss) : 0
rreset reset_source reset 1k
creset reset vss 2p
bq q_source vss v = v(set, vss) > v(vdd, vss)/2 ? v(vdd, vss) : (v(reset, vss) > v(vdd, vss)/2 ? 0 : v(q, vss))
rq q_source q 1
cq q vss 1p
bout out vss v = v(q, vss)
.ends comparator
