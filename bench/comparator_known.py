import math
import os
import sys
from pathlib import Path

import known_answer as ka

BOLTZMANN = 1.380649e-23

# KNOWN CIRCUITS
# A kit capacitor alone on dac. Its own value is read from the device after the bench has run.
CAPACITOR = """.subckt comparator hold dac latch out vdd vss
xknown dac vss cap_cmim w=20u l=20u
rout out vss 1meg
.ends comparator"""

# Gain 5 into kit rppd loads and ideal 1 pF, so the output noise is kT/C on each side if the loads
# make thermal noise, and all of it is load noise. The latch part is ideal.
NOISE = """.subckt comparator hold dac latch out vdd vss
vcommon common vss 1
ehold pre_hold_source common hold dac 2.5
xrlh pre_hold_source pre_hold vss rppd w=0.5u l=75u
chold pre_hold vss 1p
edac pre_dac_source common hold dac -2.5
xrld pre_dac_source pre_dac vss rppd w=0.5u l=75u
cdac pre_dac vss 1p
gnode_a node_a vss pre_dac common 1m
rnode_a node_a vss 10k
gnode_b node_b vss pre_hold common 1m
rnode_b node_b vss 10k
elatch latch_copy vss latch vss 1
tdelay latch_copy vss latch_delayed vss z0=50 td=0.5n
rdelay latch_delayed vss 50
blat_a lat_a vss v = v(vdd, vss) - 0.2*v(latch_delayed, vss)
blat_b lat_b vss v = v(vdd, vss) - 0.2*v(latch_delayed, vss)
rout out vss 1meg
.ends comparator"""

OWN_CAPACITANCE = """.control
let own_ff = @c.xcomparator.xknown.c1[capacitance]*1e15
echo "own_cap_ff = $&own_ff"
.endc"""


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    includes = [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']

    # CAPACITANCE
    cap = ka.run([*includes, CAPACITOR, ka.bench_body("comparator_cap.sp"), OWN_CAPACITANCE],
                 folder / "known_cap", ["dac_cap_ff", "dac_cap_change_ff", "own_cap_ff"], own_init=False)
    cap_error = abs(cap["dac_cap_ff"] - cap["own_cap_ff"]) / cap["own_cap_ff"] * 100
    if not 500 < cap["own_cap_ff"] < 700:
        raise ka.RunError(f"the 20 um cap_cmim reads {cap['own_cap_ff']} fF")

    # NOISE
    noise = ka.run([*includes, NOISE, ka.bench_body("comparator_noise.sp")], folder / "known_noise",
                   ["preamp_gain", "input_noise_preamp_uv", "input_noise_without_loads_uv", "load_noise_uv"],
                   own_init=False)
    expected = math.sqrt(2 * BOLTZMANN * kelvin / 1e-12) / 5 * 1e6
    noise_error = abs(noise["input_noise_preamp_uv"] - expected) / expected * 100
    load_error = abs(noise["load_noise_uv"] - noise["input_noise_preamp_uv"]) / expected * 100

    print(f"known_cap_ff = {cap['own_cap_ff']:.4f}")
    print(f"known_cap_measured_ff = {cap['dac_cap_ff']:.4f}")
    print(f"known_cap_error_pct = {cap_error:.4f}")
    print(f"known_cap_change_ff = {abs(cap['dac_cap_change_ff']):.5f}")
    print(f"known_noise_uv = {expected:.4f}")
    print(f"known_noise_measured_uv = {noise['input_noise_preamp_uv']:.4f}")
    print(f"known_noise_error_pct = {noise_error:.4f}")
    print(f"known_load_noise_error_pct = {load_error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ka.RunError, KeyError, ValueError, OSError) as error:
        sys.exit(f"comparator_known: {error}")
