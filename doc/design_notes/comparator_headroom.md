# Comparator input pair in triode

The dac-node capacitance depends on how the load on the dac follower settles. In the first cut of the
comparator the preamplifier loads dropped 0.9 V at full tail current, so whenever dac stood well
above hold the dac-side NMOS of the pair went into triode. Its gate then saw the 100 kOhm load
through the channel, a slow RC load on fol_dac, and the follower passed part of it to dac. With hold
at vref/2 the capacitance on dac changed by 0.4 fF at 100 kHz, 1.4 fF at 1 MHz and 23 fF at 10 MHz.
A share lasts 100 ns, so the slow part is what the swap test and the MSB trial see, and it differs
between the two.

We fixed it in three steps:

- The load drop at full tail current is now about 0.39 V (58 kOhm, 6.7 uA), so the on-side drain
  stays above the tail by more than its saturation voltage up to vref at every corner. The gain drops
  from 8.3 to 4.8, and the StrongARM input pair was made larger (16/2) to keep its offset small.
- The bias reference was an rhigh resistor, whose current spread from 0.6 to 1.6 times typical over
  the corners while the rppd loads hardly moved, so the load drop grew past the headroom at
  fast_1p32V_85C. The reference is now rppd as well, and the load drop tracks within about 20%.
- At slow_1p08V_m40C the follower current sources left saturation near vref, and the capacitance on
  dac rose by 4 fF at the top of the range. The followers now run at 4.5 uA (2.6 uA at slow) from
  wide sources (48/4).

What remains is a smooth slope of the follower's gate-drain overlap capacitance, which grows with
the follower width. With 16/1 followers the change over 0 to vref is 0.81 fF at typ_1p20V_27C,
0.51 fF at slow_1p08V_m40C and 1.15 fF at fast_1p32V_85C, the same at 100 kHz and 1 MHz.
