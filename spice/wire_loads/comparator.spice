* FOLLOWER GATES
* Extracted from the drawn core. The gate track of each input follower runs beside its output.
xwire_hold_follower hold fol_hold cparasitic c=8.478f
xwire_dac_follower dac fol_dac cparasitic c=7.243f
