"""model_temp: the temperature error of the trimmed sensor, -40 to 85 C, on the model.

One extraction (benches/model_extract.py: one ngspice session of the front end at this corner and
mismatch draw, and the comparator's offset on lt_comp alone in a short deck of its own) gives VBE
and dVBE from -40 to 85 C (seven operating points and a spline) at 1.62, 1.80 and 1.98 V, and the integrator's and
comparator's parameters; the model (model/converter.py) runs the full 1024-cycle runs through
the logic's arithmetic (model/calibration.py) and the datasheet's transfer (model/transfer.py):

  trim    a power-up calibration at 25 C and 1.80 V, then its first conversion's corrected
          count D_corr16 (sixteenths, the logic's test read-out dcorr: the count with its own
          half step, less C16); the tester writes TRIM16 = round(16 (25 C - B) N / A) -
          (16 N - D_corr16), in sixteenths of a code (model.calibration.trim16_for; second
          review, case 1: the trim holds this power-up's calibration residue);
  read    at every 5 C from -40 to 85 C and at 1.62, 1.80 and 1.98 V (case 2): a new,
          independent power-up calibration, then the first CODE with TRIM16 (the count's own
          half step bs_N+1 in it, D_corr and TRIM16 rounded once to CODE);
  err_c   the worst |temperature(CODE) - T| over every reading.
The error's terms are printed beside it (budget()): the same readings taken apart into an ideal
converter (curvature, VBE and dVBE), the supply's move, the calibration residues and the
quantisation. Every extracted parameter is printed first, then the trim, the terms and the worst
error at each supply;
each reading goes to readings.csv in the run's folder (docs/model_plots.py draws them).
"""

import sys

import numpy as np

import lt_bench as lb
import model_extract as mx

sys.path.insert(0, str(lb.ROOT))
from model import calibration as cal  # noqa: E402
from model import converter as mc  # noqa: E402
from model import transfer  # noqa: E402

N = 1024
TRIM_TEMP = 25.0
TRIM_SUPPLY = 1.80


def power_up(params, supply, temps, rng):
    """One power-up on each lane at these temperatures: the part, and the logic's calibration
    with its first conversion (model.converter.calibrate)."""
    part = mx.part_at(params, supply, temps)
    return part, mc.calibrate(part, N, rng)


def codes_three_ways(part, c, trim16, trim_frac, trim_cal):
    """The reading's code three ways, so that the budget's terms can be told apart:
    ideal: N - N VBE/VREF, no offset, no quantisation, with the ideal trim;
    calibrated: the residue-refined count less the exact C (the calibration residue in, the
    quantisation out), with its own fractional trim;
    logic: the logic's CODE (whole counts with their half step, C16, TRIM16, one rounding)."""
    ideal = N - part.ideal_count(N) + trim_frac
    fine = N - (mc.fine_count(part, c.first, N) - c.c16 / 16.0) + trim_cal
    logic = mc.codes(c.d1, c.first.next_bit, c.c16, trim16, N)
    return ideal, fine, logic


def trim(params, rng):
    """The tester's one-point trim: one power-up at 25 C and 1.80 V, its first conversion's
    D_corr16 read out, and TRIM16 that puts that reading on the fractional code of 25 C
    (model.calibration.trim16_for, which fails on a TRIM16 outside 16 bits). Returns TRIM16,
    the untrimmed CODE, and for the budget the trims that the ideal and the calibrated codes
    would take."""
    part, c = power_up(params, TRIM_SUPPLY, [TRIM_TEMP], rng)
    target = (TRIM_TEMP - transfer.B_C) * N / transfer.A_K
    hb = int(c.first.next_bit[0])
    dcorr16 = cal.dcorr16(int(c.d1[0]), hb, int(c.c16[0]), N)
    raw = int(mc.codes(c.d1, c.first.next_bit, c.c16, 0, N)[0])
    try:
        value = cal.trim16_for(target, dcorr16, N)
    except ValueError as error:
        raise lb.BenchError(f"the trim at 25 C (D_corr16 {dcorr16}, target code {target:.4f}): {error}") from None
    ideal, fine, _ = codes_three_ways(part, c, 0, 0.0, 0.0)
    return dict(codes=value, raw=raw, dcorr16=dcorr16, frac=float(target - ideal[0]), cal=float(target - fine[0]))


def readings(params, trims, rng, table=None):
    """Every reading (a new power-up at each temperature and supply) three ways, as errors in C
    by supply: {"ideal", "calibrated", "logic"}. table: a file to which each reading of the
    logic is written (supply, temperature, CODE, reading, error)."""
    temps = np.array(mx.TEMPS, dtype=float)
    errors, rows = {"ideal": {}, "calibrated": {}, "logic": {}}, []
    for supply in mx.SUPPLIES:
        part, c = power_up(params, supply, temps, rng)
        ideal, fine, code = codes_three_ways(part, c, trims["codes"], trims["frac"], trims["cal"])
        for name, value in (("ideal", ideal), ("calibrated", fine), ("logic", code)):
            errors[name][supply] = transfer.temperature(value) - temps
        rows += [f"{supply:.2f},{t:g},{k},{transfer.temperature(k):.4f},{e:.4f}"
                 for t, k, e in zip(temps, code, errors["logic"][supply])]
    if table is not None:
        table.write_text("supply_v,temp_c,code,reading_c,error_c\n" + "\n".join(rows) + "\n")
    return errors


def budget(errors):
    """The error's terms, each the worst over the readings (C):
    ideal_180     curvature and this part's VBE and dVBE (process, mismatch), ideal converter,
                  ideal trim, at 1.80 V
    supply        the ideal reading's move at 1.62 and 1.98 V against 1.80 V (VBE, dVBE)
    calibration   the calibrated reading against the ideal one: the residue of the trim's
                  power-up and of the reading's own (second review, case 1)
    quantisation  the logic's reading against the calibrated one: whole counts with their
                  half step, C16, TRIM16's sixteenths and CODE's one rounding"""
    ideal, fine, logic = errors["ideal"], errors["calibrated"], errors["logic"]
    return {
        "ideal_180": mx.worst(ideal[TRIM_SUPPLY]),
        "supply": mx.worst(*[ideal[s] - ideal[TRIM_SUPPLY] for s in mx.SUPPLIES if s != TRIM_SUPPLY]),
        "calibration": mx.worst(*[fine[s] - ideal[s] for s in mx.SUPPLIES]),
        "quantisation": mx.worst(*[logic[s] - fine[s] for s in mx.SUPPLIES]),
    }


def main():
    try:
        env = lb.settings()
        params = mx.extract(env, env["DIR"], mx.SUPPLIES)
        mx.print_parameters(params, TRIM_SUPPLY)
        rng = mx.noise_rng(2)
        trims = trim(params, rng)
        errors = readings(params, trims, rng, env["DIR"] / "readings.csv")
        terms = budget(errors)
    except (lb.BenchError, ValueError) as error:
        lb.fail("model_temp", str(error))
    lb.figure("trim16", trims["codes"])
    lb.figure("dcorr16_25c", trims["dcorr16"])
    lb.figure("code_25c_untrimmed", trims["raw"])
    for name, value in terms.items():
        lb.figure(f"budget_{name}_c", value)
    logic = errors["logic"]
    for supply, err in logic.items():
        lb.figure(f"err_{supply * 100:.0f}cv_c", mx.worst(err))
    lb.figure("err_mean_c", float(np.mean(np.concatenate(list(logic.values())))))
    lb.figure("err_c", mx.worst(*logic.values()))


if __name__ == "__main__":
    main()
