import os
import sys
from pathlib import Path

import known_answer as ka

# KNOWN DAC
# Ideal capacitors and switches in place of the blocks. C1 at trim code 32 is 0.3% above C2, and a
# trim unit is a coarse 0.5% of C2, so a straight line through codes 32 and 48 gives code 31 and
# leaves -0.2%, which the reloads show as errors of about 0.1 LSB.
C2_F = 2.3e-12
UNIT_F = 0.005 * C2_F
RATIO_MID = 0.003
C1_BASE_F = C2_F * (1 + RATIO_MID) - 32 * UNIT_F
TRIM_EXPECTED = 31
CODES = (13, 127, 128, 129)

STANDINS = f""".model ideal_switch sw vt=0.6 vh=0.1 ron=100 roff=1e12
.subckt serial_dac vref vin c1 dac hold c1_ref c1_gnd c2_ref c2_gnd share copy tie neg vdd vss
cc1 c1 vss {C1_BASE_F:.6e}
cc2 dac vss {C2_F:.6e}
sc1_ref vref c1 c1_ref vss ideal_switch
sc1_gnd c1 vss c1_gnd vss ideal_switch
sc2_ref vref dac c2_ref vss ideal_switch
sc2_gnd dac vss c2_gnd vss ideal_switch
sshare c1 dac share vss ideal_switch
scopy dac hold copy vss ideal_switch
rtie tie vss 1meg
.ends serial_dac
.subckt trim_array c1 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
""" + "\n".join(f"s{bit} c1 plate{bit} trim{bit} vss ideal_switch\nc{bit} plate{bit} vss {UNIT_F * 2 ** bit:.6e}"
                for bit in range(6)) + """
.ends trim_array
.subckt sampler vin hold sample tie neg vdd vss
ssample vin hold sample vss ideal_switch
chold hold vss 1p
rneg neg vss 1meg
.ends sampler
.subckt comparator hold dac latch out vdd vss
rout out vss 1meg
.ends comparator"""


def serial_dac(code, ratio):
    """dac after the LSB-first reload of code into a reset C2, in units of vref, with C1 = (1 + ratio) C2."""
    share = (1 + ratio) / (2 + ratio)
    voltage = 0.0
    for bit in range(8):
        voltage = share * ((code >> bit) & 1) + (1 - share) * voltage
    return voltage


def trimmed_ratio(code):
    return (C1_BASE_F + (code & 63) * UNIT_F) / C2_F - 1


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    names = [f"error_{code}_lsb" for code in CODES] + ["settling_error_lsb", "ratio_mid_pct", "trim_code",
                                                      "ratio_trimmed_pct"]
    measured = ka.run([*includes, STANDINS, ka.bench_body("dac_reload.sp")], folder / "known_reload", names,
                      own_init=False)

    ratio = trimmed_ratio(TRIM_EXPECTED)
    errors = [abs(measured[f"error_{code}_lsb"] - (256 * serial_dac(code, ratio) - code)) for code in CODES]
    print(f"known_trim_code_error = {abs(measured['trim_code'] - TRIM_EXPECTED):.0f}")
    print(f"known_ratio_error_pct = {max(abs(measured['ratio_mid_pct'] - 100 * trimmed_ratio(32)), abs(measured['ratio_trimmed_pct'] - 100 * ratio)):.5f}")
    print(f"known_reload_error_lsb = {max(errors):.5f}")
    print(f"known_settling_lsb = {measured['settling_error_lsb']:.5f}")
    for code in CODES:
        print(f"known_expected_{code}_lsb = {256 * serial_dac(code, ratio) - code:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (ka.RunError, KeyError, ValueError, OSError) as error:
        sys.exit(f"dac_reload_known: {error}")
