* Ideal stand-ins for the kit cells that the comparator benches use

* Kit cap_cmim at typical, 1.5 fF/um2 and 40 aF/um of edge
.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {1.5e-3*w*l + 40e-12*2*(w + l)}
.ends cap_cmim

.subckt sg13g2_buf_1 x a vdd vss
bx x vss v = v(a, vss) > v(vdd, vss)/2 ? v(vdd, vss) : 0
.ends sg13g2_buf_1

.subckt sg13g2_buf_2 x a vdd vss
bx x vss v = v(a, vss) > v(vdd, vss)/2 ? v(vdd, vss) : 0
.ends sg13g2_buf_2

.subckt sg13g2_nor2b_2 y a b_n vdd vss
by y vss v = (v(a, vss) < v(vdd, vss)/2) && (v(b_n, vss) > v(vdd, vss)/2) ? v(vdd, vss) : 0
.ends sg13g2_nor2b_2
