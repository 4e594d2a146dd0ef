"""The drawn ring's speed at this corner: the extracted block's 800 MHz point and gain (band search
rule, as the ring bench), then the frequency at that band and control voltage with the extracted
block, with the schematic and its estimated wire loads, and with the bare schematic."""

import os

import kt
import ringsim


def main():
    extracted = kt.env("SIGNOFF_NETLIST")
    band, vlock, kvco = ringsim.lock_search(800e6)
    kt.note(f"extracted: 800 MHz in band {band} at VCTRL {vlock:.4f} V, Kvco {kvco / 1e9:+.3f} GHz/V")
    kt.figure("band", band)
    kt.figure("vctrl_800_v", vlock, digits=4)
    kt.figure("kvco_ghz_per_v", kvco / 1e9)

    speeds = {"extracted": ringsim.point(band, vlock, f_guess=800e6, name="extracted")[0]}
    for name, wired in (("wired", True), ("bare", False)):
        os.environ["SIGNOFF_NETLIST"] = ringsim.schematic_netlist(extracted, wired)
        try:
            speeds[name] = ringsim.point(band, vlock, f_guess=800e6 / (0.67 if wired else 0.5), name=name)[0]
        finally:
            os.environ["SIGNOFF_NETLIST"] = extracted
    kt.note(f"at that point the schematic runs at {speeds['wired'] / 1e6:.1f} MHz with its estimated wire loads "
            f"and {speeds['bare'] / 1e6:.1f} MHz bare")
    kt.figure("f_extracted_mhz", speeds["extracted"] / 1e6)
    kt.figure("f_wired_mhz", speeds["wired"] / 1e6)
    kt.figure("f_bare_mhz", speeds["bare"] / 1e6)
    kt.figure("extracted_to_bare", speeds["extracted"] / speeds["bare"])
    kt.figure("wired_to_bare", speeds["wired"] / speeds["bare"])
    kt.figure("extracted_to_wired", speeds["extracted"] / speeds["wired"])
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
