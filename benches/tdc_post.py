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


def decide(supply, levels):
    """Bits at half the supply, and how many outputs sat between 20 % and 80 % of it."""
    share = levels / supply[:, None]
    unsettled = int(np.count_nonzero((share > 0.2) & (share < 0.8)))
    return (share > 0.5).astype(int), unsettled


def read_coarse(path):
    """The sweep, sorted by lead, which must move in equal steps."""
    table = read_table(path, COARSE_COLUMNS)
    table = table[np.argsort(table[:, 0], kind="stable")]
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise RecordError(f"{path}: the lead does not move in equal steps")
    bits, unsettled = decide(table[:, 1], table[:, 2:])
    return table[:, 0], bits[:, :STAGES], bits[:, STAGES:], unsettled


def read_fine(path):
    """Conversions of the bisection, each aimed at one stage's threshold."""
    table = read_table(path, FINE_COLUMNS)
    stage = table[:, 1]
    if np.any(stage != np.round(stage)) or set(stage.astype(int)) != set(range(STAGES)):
        raise RecordError(f"{path} does not hold a conversion for each of the {STAGES} stages")
    bits, unsettled = decide(table[:, 2], table[:, 3:])
    return table[:, 0], stage.astype(int), bits[:, :STAGES], bits[:, STAGES:], unsettled


def bracket(low, high, lead, bits, stage):
    """Narrow a stage's bracket from the sweep by the conversions aimed at it."""
    low = max([low] + list(lead[bits == 0]))
    high = min([high] + list(lead[bits == 1]))
    if low >= high:
        raise RecordError(f"stage {stage} read 1 at {high:.2f} ps but 0 at {low:.2f} ps")
    return low, high


def analyse(coarse_lead, coarse_bits, fine_lead, fine_stage, fine_bits):
    # the sweep puts each threshold between the last lead read as 0 and the next one
    step = coarse_lead[1] - coarse_lead[0]
    zeros = np.count_nonzero(coarse_bits == 0, axis=0)
    edges = []
    for k in range(STAGES):
        aimed = fine_stage == k
        low = coarse_lead[0] + (zeros[k] - 1) * step
        edges.append(bracket(low, low + step, fine_lead[aimed], fine_bits[aimed, k], k))
    edges = np.array(edges)
    thresholds = edges.mean(axis=1)
    bits = np.concatenate([coarse_bits, fine_bits])
    widths = np.diff(thresholds)
    lsb = (thresholds[-1] - thresholds[0]) / (STAGES - 1)
    dnl = widths / lsb - 1 if lsb > 0 else np.full(len(widths), -1.0)

    seen = np.bincount(bits.sum(axis=1), minlength=CODES)
    missing = int(np.count_nonzero(seen == 0)) + int(np.count_nonzero((seen > 0)[1:-1] & (widths <= 0)))

    coarse = coarse_lead[0] - step / 2 + step * zeros
    return {
        "dnl": dnl,
        "missing": missing,
        "lsb": lsb,
        "thresholds": thresholds,
        "resolution": float(np.max(edges[:, 1] - edges[:, 0])),
        "coarse_offset": float(np.max(np.abs(coarse - thresholds))),
        "bubbles": int(np.count_nonzero(np.any(np.diff(bits, axis=1) > 0, axis=1))),
        "reversals": int(np.count_nonzero(np.diff(coarse_bits.sum(axis=1)) < 0)),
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
        coarse_lead, coarse_bits, coarse_bank, coarse_unsettled = read_coarse(os.path.join(folder, COARSE))
        fine_lead, fine_stage, fine_bits, fine_bank, fine_unsettled = read_fine(os.path.join(folder, FINE))
        result = analyse(coarse_lead, coarse_bits, fine_lead, fine_stage, fine_bits)
    except RecordError as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1

    for value in result["dnl"]:
        print(f"dnl_lsb = {value:.4f}")
    print(f"missing_codes = {result['missing']}")
    print(f"lsb_ps = {result['lsb']:.3f}")
    print(f"resolution_ps = {result['resolution']:.3f}")
    for stage, value in enumerate(result["thresholds"]):
        print(f"threshold{stage}_ps = {value:.3f}")
    print(f"coarse_offset_ps = {result['coarse_offset']:.3f}")
    print(f"bubbles = {result['bubbles']}")
    print(f"code_reversals = {result['reversals']}")
    print(f"unsettled_outputs = {coarse_unsettled + fine_unsettled}")
    print(f"bank_mismatches = {mismatches([(coarse_bits, coarse_bank), (fine_bits, fine_bank)])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
