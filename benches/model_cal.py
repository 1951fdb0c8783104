"""model_cal: the model's calibrated offset over -40 to 85 C, with the logic's sequence.

One extraction (benches/model_extract.py: one ngspice session of the front end at this corner and
mismatch draw, at the corner's supply, and the comparator's offset on lt_comp alone in a short deck
of its own) gives every parameter of the model (model/converter.py); the model
then runs N = 1024 cycles a run through the logic's arithmetic (model/calibration.py):

  power-up at each temperature, -40 to 85 C by 5: the calibration run, its half step, the
      first conversion D1 and the correction C, then two more conversions there;
  the logic's sequence over a temperature sweep, -40 -> 85 -> -40 C by 5 C, two conversions a
      step, from one power-up at -40 C: a conversion whose CODE has moved RECAL_DELTA codes
      from the CODE after the last calibration, or the RECAL_MAX-th since it, is not published,
      and a calibration follows at that temperature (second review, case 3).

The calibrated offset of a published conversion is its count refined by the residue, less C,
against the offset-free count N VBE / VREF of the same part there (codes):
  cal_offset_codes    the worst over both, every published conversion
  uncal_offset_codes  the worst refined count against N VBE / VREF with no correction
  code_err_codes      the worst CODE (TRIM16 0, the count's own half step) against N - N VBE / VREF
                      (quantisation in)
Every extracted parameter is printed first; the power-up offsets go to offsets.csv in the run's
folder (docs/model_plots.py draws them).

A stressed draw (design review of the built sensor, BR1): the bench parameter ota_add_mv (signoff's
SIGNOFF_OTA_ADD_MV, set by a row's `at`) adds that much to the OTA's extracted input offset at
every temperature and supply before the model runs, so that the calibration meets the tail of a
production population (|k| up to 0.12 and past it) that 20 draws do not reach; the offset as
extracted and the one the model took are both printed. Without the parameter nothing is added.
"""

import os

import sys

import numpy as np

import lt_bench as lb
import model_extract as mx

sys.path.insert(0, str(lb.ROOT))
from model import calibration as cal  # noqa: E402
from model import converter as mc  # noqa: E402

N = 1024
CONVERSIONS = 3  # at each power-up temperature: D1 and two more
SWEEP_CONVERSIONS = 2  # a step of the sweep
STEP_C = 5
OTA_ADD_MAX_MV = 20.0  # the largest added offset taken: +-20 mV on the OTA is |k| near 0.35


def ota_added():
    """The added OTA offset (V) of a stressed draw, from SIGNOFF_OTA_ADD_MV (mV); 0 V when unset.
    A value that is not a number, or one past +-OTA_ADD_MAX_MV, is an error."""
    text = os.environ.get("SIGNOFF_OTA_ADD_MV")
    if text is None or not text.strip():
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise lb.BenchError(f"SIGNOFF_OTA_ADD_MV = {text!r} is not a number of millivolts") from None
    if not abs(value) <= OTA_ADD_MAX_MV:
        raise lb.BenchError(f"SIGNOFF_OTA_ADD_MV = {text!r} lies outside +-{OTA_ADD_MAX_MV:g} mV")
    return value * 1e-3


def stress(params, added):
    """The extraction with the OTA's input offset raised by added (V) at every temperature and
    supply: the model's v_os, which sets both C_I's reset level and every transfer's offset."""
    for key, sweep in params.items():
        if isinstance(sweep, dict) and "v_os" in sweep:
            sweep["v_os"] = np.asarray(sweep["v_os"], dtype=float) + added
    return params


def offsets(part, result, c16):
    """Calibrated and uncalibrated offsets (codes) of conversions on every lane."""
    fine = mc.fine_count(part, result, N)
    ideal = part.ideal_count(N)
    return fine - c16 / 16.0 - ideal, fine - ideal


def power_up_each(params, supply, rng, table=None):
    """Power-up at each temperature and CONVERSIONS conversions there; the worst offsets. table: a
    file to which each conversion's offsets are written (temperature, calibrated, uncalibrated)."""
    temps = np.array(mx.TEMPS, dtype=float)
    part = mx.part_at(params, supply, temps)
    c = mc.calibrate(part, N, rng)
    result, worst_cal, worst_uncal, worst_code, rows = c.first, 0.0, 0.0, 0.0, []
    for k in range(CONVERSIONS):
        if k:
            result = mc.run(part, N, mc.CONVERSION, result.next_bit, rng)
        off_cal, off_uncal = offsets(part, result, c.c16)
        rows += [f"{t:g},{k + 1},{a:.4f},{b:.4f}" for t, a, b in zip(temps, off_cal, off_uncal)]
        code = mc.codes(result.d, result.next_bit, c.c16, 0, N)
        worst_cal = mx.worst(worst_cal, off_cal)
        worst_uncal = mx.worst(worst_uncal, off_uncal)
        worst_code = mx.worst(worst_code, code - (N - part.ideal_count(N)))
    if table is not None:
        table.write_text("temp_c,conversion,cal_offset_codes,uncal_offset_codes\n" + "\n".join(rows) + "\n")
    return worst_cal, worst_uncal, worst_code


def sweep_sequence(params, supply, rng):
    """The logic's sequence over the sweep; returns the worst offsets and the recalibrations."""
    path = list(range(-40, 86, STEP_C)) + list(range(85 - STEP_C, -41, -STEP_C))
    parts = {t: mx.part_at(params, supply, [float(t)]) for t in set(path)}
    part = parts[path[0]]
    c = mc.calibrate(part, N, rng)
    c16, last = c.c16, c.first.next_bit
    code_ref, count, recals = int(mc.codes(c.d1, c.first.next_bit, c16, 0, N)[0]), 1, 0
    worst_cal, worst_uncal = 0.0, 0.0
    published = [(part, c.first, c16)]
    for temp in path:
        part = parts[temp]
        for _ in range(SWEEP_CONVERSIONS):
            result = mc.run(part, N, mc.CONVERSION, last, rng)
            last, count = result.next_bit, count + 1
            code = int(mc.codes(result.d, result.next_bit, c16, 0, N)[0])
            if cal.recalibrate(code, code_ref, count):
                recals += 1
                c = mc.calibrate(part, N, rng, first_bit=last)
                c16, last, count = c.c16, c.first.next_bit, 1
                code_ref = int(mc.codes(c.d1, c.first.next_bit, c16, 0, N)[0])
                published.append((part, c.first, c16))
            else:
                published.append((part, result, c16))
    for part, result, c16 in published:
        off_cal, off_uncal = offsets(part, result, c16)
        worst_cal = mx.worst(worst_cal, off_cal)
        worst_uncal = mx.worst(worst_uncal, off_uncal)
    return worst_cal, worst_uncal, recals, len(published)


def main():
    try:
        env = lb.settings()
        supply = round(env["VDD"], 2)
        added = ota_added()
        params = mx.extract(env, env["DIR"], (supply,))
        mx.print_parameters(params, supply)
        lb.figure("ota_add_mv", added * 1e3)
        stress(params, added)
        lb.figure("ota_os_model_25c_mv", float(mx.part_at(params, supply, [25.0]).v_os[0]) * 1e3)
        rng = mx.noise_rng(1)
        each_cal, each_uncal, each_code = power_up_each(params, supply, rng, env["DIR"] / "offsets.csv")
        sweep_cal, sweep_uncal, recals, published = sweep_sequence(params, supply, rng)
    except (lb.BenchError, ValueError) as error:
        lb.fail("model_cal", str(error))
    lb.figure("cal_offset_power_up_codes", each_cal)
    lb.figure("cal_offset_sweep_codes", sweep_cal)
    lb.figure("recalibrations", recals)
    lb.figure("sweep_conversions", published)
    lb.figure("code_err_codes", each_code)
    lb.figure("uncal_offset_codes", mx.worst(each_uncal, sweep_uncal))
    lb.figure("cal_offset_codes", mx.worst(each_cal, sweep_cal))


if __name__ == "__main__":
    main()
