"""Bench 'blocks': every block of the lane at one corner, and the model trained on those blocks' figures.

Each block's measurement lives in its own module (meas_<block>.py) and runs in a sub-folder of the run
folder. The summer, slicer and rx parts also hand over the arrays of the corner's fit file (doc/model.md):
the tap tables, the P and N slicers' h1 tables, the error threshold's table and the trim step, and the pad
pulse with each slicer input's response at every CTLE code. The last part measures the chain's
compression and the StrongARMs' kickback (meas_model), writes the fit file (benches/fits.py) and runs
the model on it: the logic trained at each of the eight codes, the widest trained eye chosen
(unaroll_model sweep), then at the chosen code over 20 noise and jitter seeds (unaroll_model seeds), and
from reset at the control register's reset code.
Every figure is printed as 'name = number', and a part that fails fails the bench: a block that could not
be measured is never left out silently.
"""
import os
import subprocess

import spicerun as sr

import fits
import meas_channel
import meas_ctle
import meas_summer
import meas_slicer
import meas_digital
import meas_model
import meas_rx
import rxdeck

MODEL = os.path.join(sr.ROOT, "model/build/unaroll_model")
CODES = range(8)

# the model's figures that the bench prints: the chosen code's, then each code's summary
MODEL_FIGS = ["ctle_code", "instant_ps", "train_cycles", "train_flags", "cal_fail", "adapt_fail", "h1_code",
              "h2_code", "h3_code", "thr_code", "eye_inner_mv", "eye_width_ui", "bits_checked", "bit_errors",
              "prbs_locked", "prbs_errors"]
CODE_FIGS = ["trained", "train_cycles", "train_flags", "cal_fail", "adapt_fail", "eye_width_ui", "eye_inner_mv"]


def summer(corner, run_dir, hand):
    hand["taps"] = {}
    return meas_summer.measure(corner, run_dir, hand["taps"])


def slicer(corner, run_dir, hand):
    hand["h1p"], hand["h1n"], hand["err"] = [], [], []
    figs = meas_slicer.measure(corner, run_dir, hand["h1p"], hand["h1n"], hand["err"])
    hand["trim_step"] = (figs["trim_pos_mv"] + figs["trim_neg_mv"]) / 126
    return figs


def rx(corner, run_dir, hand):
    figs = meas_rx.measure(corner, run_dir, whole=False)
    hand["pulses"] = run_dir
    return figs


def run_model(args, run_dir, name):
    """unaroll_model with args; its figures, its log in run_dir/name.log."""
    if not os.path.exists(MODEL):
        raise sr.RunError(f"{MODEL} is not built (make model)")
    p = subprocess.run([MODEL] + args, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(" ".join(["unaroll_model"] + args) + "\n" + p.stdout + "\n* ---- stderr ----\n" + p.stderr)
    if p.returncode != 0:
        raise sr.RunError(f"unaroll_model {args[0]}: exit {p.returncode}: {p.stderr.strip()}")
    return sr.figures(p.stdout)


def linear_code(fits_path, run_dir):
    """The CTLE code that the model's sweep chooses on a fit file without compression and kickback; None
    when the sweep trains no code (its log says why; train() on the same file then prints the flags)."""
    try:
        figs = run_model(["sweep", fits_path], run_dir, "sweep_linear")
    except sr.RunError as e:
        sr.eprint(f"model: {e}")
        return None
    if "ctle_code" not in figs:
        raise sr.RunError(f"model: the sweep on {fits_path} printed no CTLE code")
    return int(figs["ctle_code"])


def train(fits_path, run_dir):
    """The model's sweep; when no code trains, each code's own training run, so that the flags that stopped
    every code are printed (train_flags the fewest of them) and train_cycles and eye_width_ui are not."""
    try:
        figs = run_model(["sweep", fits_path], run_dir, "sweep")
    except sr.RunError as e:
        sr.eprint(f"model: {e}; each code trained alone")
        figs = {}
        for c in CODES:
            one = run_model(["train", fits_path, "--code", str(c)], run_dir, f"train{c}")
            if "train_cycles" in one:
                raise sr.RunError(f"model: code {c} trains alone, but the sweep trained none")
            for k in ("train_flags", "cal_fail", "adapt_fail"):
                figs[f"code{c}_{k}"] = one[k]
            figs[f"code{c}_trained"] = 0
        least = min(CODES, key=lambda c_: figs[f"code{c_}_train_flags"])
        for k in ("train_flags", "cal_fail", "adapt_fail"):
            figs[k] = figs[f"code{least}_{k}"]
        return figs
    miss = [k for k in MODEL_FIGS if k not in figs]
    if miss:
        raise sr.RunError(f"model: the sweep printed no {', '.join(miss)}")
    return figs


# Design review R6: training at the chosen code over the noise and jitter seeds 1..20 (seed n: noise seed
# 1000 + n, jitter seed 2000 + n), each with its PRBS check and no eye. train_cycles is then the worst of
# the sweep's run at that code and the 20, train_flags the total; a seed that does not train leaves
# train_cycles unprinted, and train_worst_seed names it (0: the sweep's own run, on the fit file's seeds).
SEEDS = 20


def seeds(fits_path, run_dir, figs):
    code = int(figs["ctle_code"])
    # the model finds the code's instant itself, as the sweep did (the printed one is rounded)
    runs = run_model(["seeds", fits_path, "--code", str(code), "--seeds", str(SEEDS)], run_dir, "seeds")
    miss = [k for k in ("seeds_trained", "seeds_train_flags", "seeds_worst_seed") if k not in runs]
    if miss or int(runs["seeds"]) != SEEDS:
        raise sr.RunError(f"model: the seeds run printed no {', '.join(miss) or 'count of ' + str(SEEDS)}")
    out = {"train_seeds": SEEDS, "train_seeds_trained": runs["seeds_trained"],
           "train_flags": figs["train_flags"] + runs["seeds_train_flags"],
           "train_seeds_prbs_errors": runs["seeds_prbs_errors"], "train_seeds_bit_errors": runs["seeds_bit_errors"]}
    if "seeds_worst_train_cycles" in runs:
        worst = runs["seeds_worst_train_cycles"]
        out["train_cycles"] = max(figs["train_cycles"], worst)
        out["train_worst_seed"] = runs["seeds_worst_seed"] if worst > figs["train_cycles"] else 0
    else:
        out["train_worst_seed"] = runs["seeds_worst_seed"]
        sr.eprint(f"model: seed {int(runs['seeds_worst_seed'])} did not train at CTLE code {code}; "
                  "train_cycles is not printed")
    return out


# Compression and kickback are measured at the CTLE code that the model chooses on the fit file without
# them (its sweep), and the kickback at the codes the logic trains to there: a short training at that code
# on the same file (no PRBS check, a short eye) gives them. The lane does the same. Since the CTLE's
# ceiling was raised the model no longer chooses the top code, which over-equalises at the cold corners
# (at ss_cold the chain's transfer at code 7 left the 0.3 to 1.3 band of a compression).
QUICK = ["--settle-words", "0", "--check-words", "16", "--prbs31-bits", "1024"]


def model(corner, run_dir, hand):
    need = {"taps": "summer", "h1p": "slicer", "pulses": "rx"}
    miss = [part for key, part in need.items() if key not in hand]
    if miss:
        raise sr.RunError("the model needs the parts " + ", ".join(miss))
    chains = fits.chain_fits(hand["pulses"])
    out = {f"chain{c}_fit_err_pct": chains["err_pct"][c] for c in CODES}
    out["chain_fit_err_pct"] = max(chains["err_pct"].values())
    tables = (hand["h1p"], hand["h1n"], hand["err"], hand["taps"], hand["trim_step"])

    # the codes for the kickback bench
    linear = os.path.join(run_dir, "fits_linear.txt")
    fits.write(linear, corner.name, chains, *tables, source=" in the blocks bench, no compression or kickback")
    code = linear_code(linear, run_dir)
    if code is None:
        # no code to measure them at: the model's figures are those of the file without them
        sr.eprint("model: no CTLE code trains without compression and kickback, so neither is measured")
        return model_figures(linear, run_dir, out)
    out["compression_code"] = code
    quick = run_model(["train", linear, "--code", str(code)] + QUICK, run_dir, "train_linear")
    codes = rxdeck.Codes(ctle=code, h1=int(quick["h1_code"]), h2=int(quick["h2_code"]),
                         h3=int(quick["h3_code"]), t=int(quick["thr_code"]))

    # compression at that code, from the rx part's operating point (Newton converges
    # from it; from the latch guesses each analysis took source stepping); kickback at the aperture
    guesses = rxdeck.nodesets_from_op(os.path.join(hand["pulses"], "rx_op.raw"),
                                      keep=("xrx.", "padp", "padn", "cd_", "ck", "xckdrv"))
    rows = meas_model.compression(corner, sr.prepare(os.path.join(run_dir, "compression"), corner), code,
                                  guesses)
    knee, order, slope, err = fits.compression_fit(rows)
    out.update({"compression_knee_mv": knee, "compression_order": order, "compression_slope": slope,
                "compression_fit_err_pct": err})
    ap = meas_slicer.aperture(corner, sr.prepare(os.path.join(run_dir, "aperture"), corner))
    rows = meas_model.kickback(corner, sr.prepare(os.path.join(run_dir, "kick"), corner), codes, ap)
    gains, offsets, worst = fits.kick_fit(rows)
    out["aperture_ps"] = ap
    for k in range(4):
        out[f"kick_gain_s{k}"] = gains[k]
        out[f"kick_offset_s{k}_mv"] = offsets[k]
    out["kick_fit_err_mv"] = worst

    path = os.path.join(run_dir, "fits.txt")
    fits.write(path, corner.name, chains, *tables, compression=(knee, order), kick=(gains, offsets),
               source=" in the blocks bench")
    return model_figures(path, run_dir, out)


# Training from reset, with no start written, at the CTLE code of the control register's reset value: the
# lane's first training in a user's hands. reset_train_cycles is printed only when it reaches TRAINED.
RESET_FIGS = ["ctle_code", "train_cycles", "train_flags", "cal_fail", "adapt_fail", "h1_code", "thr_code"]


def from_reset(path, run_dir):
    figs = run_model(["train", path, "--code", "reset", "--prbs31-bits", "1024"], run_dir, "train_reset")
    miss = [k for k in RESET_FIGS if k not in figs and k != "train_cycles"]
    if miss:
        raise sr.RunError(f"model: training from reset printed no {', '.join(miss)}")
    if "train_cycles" not in figs:
        sr.eprint(f"model: training from reset at CTLE code {int(figs['ctle_code'])} did not reach TRAINED")
    return {"reset_" + k: figs[k] for k in RESET_FIGS if k in figs}


def model_figures(path, run_dir, out):
    """The model trained on the fit file at path: the sweep's figures, the seeds at the chosen code, each
    code's own with the count of codes that train, and the training from reset, added to out."""
    figs = train(path, run_dir)
    for k in MODEL_FIGS:
        if k in figs:
            out[k] = figs[k]
    if "ctle_code" in figs:
        # the sweep's own run at the chosen code, then the seeds
        out["train_cycles_sweep"] = out.pop("train_cycles")
        out.update(seeds(path, run_dir, figs))
    else:
        sr.eprint("model: no CTLE code trained, so no seed runs")
    for c in CODES:
        for k in CODE_FIGS:
            if f"code{c}_{k}" in figs:
                out[f"code{c}_{k}"] = figs[f"code{c}_{k}"]
    out["codes_trained"] = sum(int(figs[f"code{c}_trained"]) for c in CODES)
    out.update(from_reset(path, run_dir))
    return out


def with_hand(fn):
    return lambda corner, run_dir, hand: fn(corner, run_dir)


# (sub-folder, function): the order is cheapest first, so a broken kit shows early; the model last
PARTS = [
    ("channel", with_hand(meas_channel.measure)),
    ("ctle", with_hand(meas_ctle.measure)),
    ("summer", summer),
    ("slicer", slicer),
    ("clkbuf", with_hand(meas_digital.measure)),
    ("rx", rx),
    ("model", model),
]


def main(corner, run_dir, parts=None):
    """parts: sub-folder names to run (while designing); None runs them all."""
    unknown = set(parts or ()) - {sub for sub, _ in PARTS}
    if unknown:
        raise sr.RunError("blocks: no part named " + ", ".join(sorted(unknown)))
    failed = []
    hand = {}
    for sub, fn in PARTS:
        if parts and sub not in parts:
            continue
        d = sr.prepare(os.path.join(run_dir, sub), corner)
        try:
            figs = fn(corner, d, hand)
        except (sr.RunError, fits.FitError) as e:
            sr.eprint(f"FAILED: blocks/{sub}: {e}")
            failed.append(sub)
            continue
        for k, v in figs.items():
            print(f"{k} = {v:.6g}", flush=True)
    if failed:
        raise sr.RunError("blocks that could not be measured: " + ", ".join(failed))
