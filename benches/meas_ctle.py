"""CTLE and termination measurements for the Unaroll benches.

    measure(corner, run_dir)      benches/ctle_ac.sp: gain against frequency at every code, loaded by the
                                  four summers and their wires, with the bias block as built. Returns
                                  ctle_peak_db (code 7, gain at 8 GHz over 10 MHz) and, as extra figures,
                                  ctle_peak_cK_db, ctle_dc_cK_db and ctle_g4_cK_db for K = 0..7,
                                  ctle_cm_v, ctle_vcm_v, ctle_ma, ctle_mw; the bias outputs' currents
                                  (bias_ictle_ua, bias_isumK_ua), the summers' output common modes
                                  (summer_cmK_v, and summer_cm_err_mv, the largest distance from 5/7 vdd),
                                  and the servo tails' drain-source voltages (ctle_servo_vds_v,
                                  summer_servo_vds_v, the least of the four summers). Two runs: the
                                  deck's operating point alone (ctle_op), then the whole deck with that
                                  solution as starting guesses (ctle_ac).
    measure_cal(corner, run_dir)  benches/ctle_cal.sp: design review R3. cal on, PRBS31 at 0.8 Vppd on
                                  the pads; returns cal_residual_mv (worst residual differential at the
                                  CTLE outputs), cal_residual_mean_mv, cal_open_mv (same bits, cal off)
                                  and cal_pad_vppd_mv (what the pads saw).

Both run through spicerun: any ngspice error, failed measure or missing figure raises spicerun.RunError.
The run folder must have been prepared (spicerun.prepare) for the corner.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import prbs  # noqa: E402
import rxdeck  # noqa: E402


CODES = range(8)

AC_FIGS = (["ctle_peak_db", "ctle_cm_v", "ctle_vcm_v", "ctle_ma", "ctle_mw"]
           + [f"ctle_{kind}_c{k}_db" for kind in ("peak", "dc", "g4") for k in CODES]
           + ["bias_ictle_ua"] + [f"bias_isum{k}_ua" for k in range(4)]
           + [f"summer_cm{k}_v" for k in range(4)] + ["ctle_servo_vds_v", "summer_servo_vds_v"])
CAL_FIGS = ["cal_residual_mv", "cal_residual_mean_mv", "cal_open_mv", "cal_pad_vppd_mv"]

# The calibration bench's bits: 0.5 ns idle, then CAL_BITS of PRBS31 (the deck's cal-on run ends at
# 4.5 ns; its cal-off run takes the first 1 ns of bits). Sized by cost: a transient of this CTLE with its
# four summers costs about 12 CPU-s per simulated ns at a 1 ps step (the whole measure_cal about 75 s).
CAL_BITS = 64
CAL_IDLE = 0.5e-9


def _pick(figs, names):
    return {k: figs[k] for k in names}


# The deck's loop over the codes: its operating point runs first alone (ctle_op), and the whole deck then
# starts each code's operating point from that solution (ctle_ac)
CODE_LOOP = "foreach code 0 1 2 3 4 5 6 7"
CODE_FIGS = ["ctle_peak_db"] + [f"ctle_{kind}_c{k}_db" for kind in ("peak", "dc", "g4") for k in CODES]
OP_FIGS = [k for k in AC_FIGS if k not in CODE_FIGS]


def measure(corner, run_dir):
    text = sr.read_deck("benches/ctle_ac.sp")
    head, loop, _ = text.partition(CODE_LOOP)
    if not loop or text.count("\n.control\n") != 1:
        raise sr.RunError("benches/ctle_ac.sp: no code loop or not one .control line")
    raw = os.path.join(run_dir, "ctle_op.raw")
    if os.path.exists(raw):                   # no stale solution can stand in for this run's
        os.remove(raw)
    op = head + 'set filetype=ascii\nwrite ctle_op.raw all\necho "ctle_op_done = 1"\n.endc\n.end\n'
    figs = _pick(sr.run(op, run_dir, name="ctle_op", expect=OP_FIGS + ["ctle_op_done"]), OP_FIGS)
    try:
        guesses = rxdeck.nodesets_from_op(raw)
    except (OSError, ValueError) as e:
        raise sr.RunError(f"ctle_op: {e}")
    codes = text.replace("\n.control\n", "\n" + guesses + ".control\n")
    figs.update(_pick(sr.run(codes, run_dir, name="ctle_ac", expect=CODE_FIGS), CODE_FIGS))
    figs = _pick(figs, AC_FIGS)
    # the summers' outputs against the StrongARMs' threshold common mode, 5/7 vdd (thrdac_network)
    figs["summer_cm_err_mv"] = max(abs(figs[f"summer_cm{k}_v"] - corner.vdd * 5 / 7) for k in range(4)) * 1e3
    return figs


def measure_cal(corner, run_dir):
    bits = prbs.prbs31(CAL_BITS, prbs.SEED_PRBS31_CAL)
    with open(os.path.join(run_dir, "cal_src.spice"), "w") as f:
        f.write("* PRBS31 sources for ctle_cal.sp, written by meas_ctle.measure_cal\n")
        f.write(prbs.source_lines(bits, t_first_ps=CAL_IDLE * 1e12))
    figs = sr.run(sr.read_deck("benches/ctle_cal.sp"), run_dir, name="ctle_cal", expect=CAL_FIGS)
    return _pick(figs, CAL_FIGS)


if __name__ == "__main__":
    a, c, d = sr.dev_cli("CTLE figures at one corner", "ctle", [
        (["--cal"], {"action": "store_true", "help": "also run the calibration isolation bench"})])
    sr.prepare(d, c)
    try:
        out = measure(c, d)
        if a.cal:
            out.update(measure_cal(c, d))
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        sys.exit(1)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
