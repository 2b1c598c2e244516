# Trim array steps were not binary

The first trim array used one switch size for every group. A group that is not counted ties its bottom
plate to c1, so its switch junctions and bottom-plate wire (about 1.1 fF plus the wire) stay on c1. A
counted group removes them. Every step was therefore short by that parasitic. An AC run of the array
alone at typ_1p20V_27C (capacitance on c1 at 1 MHz for codes 0 to 63) gave these steps:

| Group | Units | Step (fF) |
|---|---|---|
| 0 | 1 | 0.84 |
| 1 | 2 | 2.87 |
| 5 | 32 | 63.1 |

The step from code 31 to 32 was 6.5 fF, three units, right at the mid code where a typical part
balances. A binary search on such an array cannot reach the 0.09% quantisation of the budget.

We first tried switches scaled with the group weight, so that the parasitics scale too. The steps
became binary, but the junctions added 37 fF to c1, and their voltage dependence would bend the
DAC. Instead, the switches stay at minimum size and one plate of each group is enlarged by the
parasitic it leaves behind. The same AC run now gives steps of 2.13 fF per unit within 0.03 fF, and
2.14 fF from code 31 to 32.

## Drawn array

In the drawn array the plate fringe onto the c1 sheet above also counts with its group, and it grows with the number of plates. Group 5 carries 9.4 fF of it against 10.2 fF to vss, so its plate needs only 0.78 fF more than a unit, while group 2, with a long shield beside a single column, needs 4.84 fF. The lengthened plates are now set from the extracted netlist (doc/design_notes/layout_trim_array.md), and bench/trim_array_step.sp gives steps within 0.1 step of binary at typ_1p20V_27C. The MIM and the wiring do not move together over the cap corners, so the largest weight error is 0.52 steps at fast_1p32V_85C.
