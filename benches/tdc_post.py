import os
import sys

import numpy as np

STAGES = 7
CODES = STAGES + 1
COARSE = "tdc_coarse.txt"
FINE = "tdc_fine.txt"
BITS = [f"q{k}" for k in range(STAGES)] + [f"bank{k}" for k in range(STAGES)]
COARSE_COLUMNS = ["lead_ps", "vdd_v"] + BITS
FINE_COLUMNS = ["lead_ps", "stage", "vdd_v"] + BITS


class RecordError(Exception):
    pass


def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read the code record {path}: {error.strerror}") from None
    if not lines or lines[0] != columns:
        raise RecordError(f"{path} does not start with the columns {' '.join(columns)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a row that is not {len(columns)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(columns) or len(table) < 2:
        raise RecordError(f"{path} holds fewer than two rows of {len(columns)} numbers")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return table


def equal_steps(lead, what):
    """Sort one sweep by lead and check that it moves in equal steps."""
    order = np.argsort(lead, kind="stable")
    steps = np.diff(lead[order])
    if len(steps) == 0 or np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise RecordError(f"{what}: the lead does not move in equal steps")
    return order, steps.mean()


def decide(supply, levels):
    """Bits at half the supply, and how many outputs sat between 20 % and 80 % of it."""
    share = levels / supply[:, None]
    unsettled = int(np.count_nonzero((share > 0.2) & (share < 0.8)))
    return (share > 0.5).astype(int), unsettled


def read_coarse(path):
    table = read_table(path, COARSE_COLUMNS)
    order, step = equal_steps(table[:, 0], path)
    table = table[order]
    bits, unsettled = decide(table[:, 1], table[:, 2:])
    return table[:, 0], step, bits[:, :STAGES], bits[:, STAGES:], unsettled


def read_fine(path):
    """One sweep for each stage, each in equal steps of the same size."""
    table = read_table(path, FINE_COLUMNS)
    stage = table[:, 1]
    if np.any(stage != np.round(stage)) or set(stage.astype(int)) != set(range(STAGES)):
        raise RecordError(f"{path} does not hold a sweep for each of the {STAGES} stages")
    bits, unsettled = decide(table[:, 2], table[:, 3:])
    sweeps = []
    step = None
    for k in range(STAGES):
        rows = np.flatnonzero(stage == k)
        order, own_step = equal_steps(table[rows, 0], f"{path}, stage {k}")
        if step is not None and abs(own_step - step) > 1e-3 * step:
            raise RecordError(f"{path}: stage {k} is swept in other steps than stage 0")
        step = own_step
        rows = rows[order]
        sweeps.append((table[rows, 0], bits[rows, :STAGES], bits[rows, STAGES:]))
    return sweeps, step, unsettled


def threshold(lead, bits, step):
    """The lead above which a stage reads 1: above every conversion it read as 0."""
    if bits[0] != 0 or bits[-1] != 1:
        raise RecordError("a fine sweep does not reach from 0 to 1 on its own stage")
    return lead[0] - step / 2 + step * np.count_nonzero(bits == 0)


def analyse(coarse_lead, coarse_bits, sweeps, step):
    thresholds = np.array(
        [threshold(lead, bits[:, k], step) for k, (lead, bits, _) in enumerate(sweeps)]
    )
    widths = np.diff(thresholds)
    lsb = (thresholds[-1] - thresholds[0]) / (STAGES - 1)
    dnl = widths / lsb - 1 if lsb > 0 else np.full(len(widths), -1.0)

    codes = [coarse_bits.sum(axis=1)] + [bits.sum(axis=1) for _, bits, _ in sweeps]
    seen = np.bincount(np.concatenate(codes), minlength=CODES)
    missing = int(np.count_nonzero(seen == 0)) + int(np.count_nonzero((seen > 0)[1:-1] & (widths <= 0)))

    # a coarse threshold lies within one coarse step of the fine one
    coarse_step = coarse_lead[1] - coarse_lead[0]
    coarse = coarse_lead[0] - coarse_step / 2 + coarse_step * np.count_nonzero(coarse_bits == 0, axis=0)
    return {
        "dnl": dnl,
        "missing": missing,
        "lsb": lsb,
        "thresholds": thresholds,
        "coarse_offset": float(np.max(np.abs(coarse - thresholds))),
        "bubbles": int(np.count_nonzero(np.any(np.diff(coarse_bits, axis=1) > 0, axis=1))),
        "reversals": int(np.count_nonzero(np.diff(codes[0]) < 0)),
    }


def mismatches(pairs):
    """Conversions whose bank holds another code than the arbiters gave."""
    return int(sum(np.count_nonzero(np.any(q != bank, axis=1)) for q, bank in pairs))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tdc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        coarse_lead, _, coarse_bits, coarse_bank, coarse_unsettled = read_coarse(os.path.join(folder, COARSE))
        sweeps, step, fine_unsettled = read_fine(os.path.join(folder, FINE))
        result = analyse(coarse_lead, coarse_bits, sweeps, step)
    except RecordError as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    held = [(coarse_bits, coarse_bank)] + [(bits, bank) for _, bits, bank in sweeps]

    for value in result["dnl"]:
        print(f"dnl_lsb = {value:.4f}")
    print(f"missing_codes = {result['missing']}")
    print(f"lsb_ps = {result['lsb']:.3f}")
    print(f"step_lsb = {step / result['lsb']:.4f}")
    for stage, value in enumerate(result["thresholds"]):
        print(f"threshold{stage}_ps = {value:.3f}")
    print(f"coarse_offset_ps = {result['coarse_offset']:.3f}")
    print(f"bubbles = {result['bubbles']}")
    print(f"code_reversals = {result['reversals']}")
    print(f"unsettled_outputs = {coarse_unsettled + fine_unsettled}")
    print(f"bank_mismatches = {mismatches(held)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
