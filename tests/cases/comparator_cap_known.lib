* Known comparator for comparator_cap
* 10 fF to vss that grows by 2 fF as dac sweeps to vref, and 100 fF from dac to hold. With hold
* floating on Cs (1002.6 fF) the second adds 100 fF in series with Cs, 90.93 fF.
.subckt comparator hold dac latch out vdd vss
cground dac vss {10f + 2f*fraction}
ccoupling dac hold 100f
rout out vss 1meg
.ends comparator
