"""Pump bench for the supply and temperature extremes: window error and static phase offset."""

import math

import numpy as np

import kt
import pump
import ringsim

OFFSET_POINTS = ("low end", "middle", "high end")


def zero_error_charges(levels):
    """Net charge a REF cycle into VCTRL (C) with REF and FB coincident, detector and pump together,
    VCTRL held at each level in turn. One ngspice run, one transient a level."""
    folder = kt.workdir()
    vectors = ["i(vc)"]
    tstop = pump.charge_stop(pump.START)
    control = []
    raws = []
    for index, level in enumerate(levels):
        raw = folder / f"pumpedge_offset_{index}.raw"
        raw.unlink(missing_ok=True)
        raws.append(raw)
        control += [
            f"alter @vc[dc] = {level:.6f}",
            f"alter @vpre[dc] = {level:.6f}",
            f"tran {pump.CHARGE_TMAX:.3e} {tstop:.6e} 0 {pump.CHARGE_TMAX:.3e}",
            f"write {raw} {' '.join(vectors)}",
            "destroy all",
        ]
    body = pump.pfd_cp_body(f"VC vctrl 0 {levels[0]:.6f}\nVPRE vpre 0 {levels[0]:.6f}", 0.0, start=pump.START)
    kt.run("pumpedge_offset", body, control="\n".join(control))
    charges = []
    for raw in raws:
        if not raw.exists():
            raise kt.SimError(f"ngspice wrote no {raw}")
        charges.append(pump.cycle_charge(kt.read_raw(raw), start=pump.START))
        raw.unlink()
    return charges


def static_offset_ps(charge, i_up, i_dn):
    """Phase error (ps, FB late positive) at which the pump's gain cancels a cycle's net charge into
    VCTRL: charge / Icp, with Icp the mean of the up and the down current."""
    values = (charge, i_up, i_dn)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise kt.SimError(f"static offset from a missing or non-finite value: {values}")
    if i_up <= 0 or i_dn <= 0:
        raise kt.SimError(f"static offset with a pump current that is not positive: up {i_up}, down {i_dn}")
    return charge / (0.5 * (i_up + i_dn)) * 1e12


def worst(values):
    """The value of greatest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(x) for x in values):
        raise kt.SimError(f"no worst of {values}")
    return max(values, key=abs)


def main():
    lo, hi = ringsim.window()
    kt.note(f"corner {kt.corner()}, {kt.vdd():.2f} V, {kt.env('SIGNOFF_TEMP')} C: control window {lo:.3f} .. {hi:.3f} V")

    # window error, as the pump bench. The mid-window currents are the ramps' operating point, which
    # read the same as the pump bench's operating point of every code (19.7363 and 19.6064 uA at tt),
    # so no run of the other codes is made here.
    v, i_up, i_dn, (up_mid, dn_mid) = pump.window_ramps(lo, hi)
    err_up = pump.window_error(v, i_up, lo, hi)
    err_dn = pump.window_error(v, i_dn, lo, hi)
    kt.figure("window_error_pct", max(err_up, err_dn))
    kt.note(f"window error: up {err_up:.2f} %, down {err_dn:.2f} %")
    kt.figure("icp_up_ua", up_mid * 1e6)
    kt.figure("icp_dn_ua", dn_mid * 1e6)

    # static phase offset at both ends and the middle of the window, over the mid-window Icp: near
    # an end a clamp may outweigh the pump, so the local currents can't serve
    levels = (lo, 0.5 * (lo + hi), hi)
    charges = zero_error_charges(levels)
    offsets = []
    for name, level, charge in zip(OFFSET_POINTS, levels, charges):
        offset = static_offset_ps(charge, up_mid, dn_mid)
        offsets.append(offset)
        kt.note(f"{name} {level:.3f} V: up {np.interp(level, v, i_up) * 1e6:.2f} uA, "
                f"down {np.interp(level, v, i_dn) * 1e6:.2f} uA, {charge * 1e15:+.3f} fC a cycle "
                f"at zero phase error, offset {offset:+.2f} ps")
    kt.figure("static_offset_ps", abs(worst(offsets)))
    kt.figure("time_steps", kt.time_steps(), digits=9)


if __name__ == "__main__":
    kt.main(main)
