import os
import sys

import numpy as np

STAGES = 7
CODES = STAGES + 1
RECORD = "tdc_codes.txt"
COLUMNS = ["lead_ps", "vdd_v"] + [f"q{k}" for k in range(STAGES)]


class RecordError(Exception):
    pass


def read_record(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read the code record {path}: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a row that is not {len(COLUMNS)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or len(table) < 2:
        raise RecordError(f"{path} holds fewer than two rows of {len(COLUMNS)} numbers")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    if table[-1, 0] < table[0, 0]:
        table = table[::-1]
    lead = table[:, 0]
    steps = np.diff(lead)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise RecordError(f"{path}: the lead does not move in equal steps")
    return lead, table[:, 1], table[:, 2:]


def decide(supply, levels):
    """Bits at half the supply, and how many outputs sat between 20 % and 80 % of it."""
    share = levels / supply[:, None]
    unsettled = int(np.count_nonzero((share > 0.2) & (share < 0.8)))
    return (share > 0.5).astype(int), unsettled


def analyse(lead, bits):
    """Code density: each code's width is the number of conversions that gave it times the step."""
    step = lead[1] - lead[0]
    codes = bits.sum(axis=1)
    widths = np.bincount(codes, minlength=CODES) * step
    inner = widths[1:CODES - 1]
    lsb = inner.mean()
    dnl = inner / lsb - 1 if lsb > 0 else np.full(len(inner), -1.0)
    missing = int(np.count_nonzero(widths == 0))

    # a stage's threshold sits above every conversion it read as 0
    thresholds = lead[0] - step / 2 + step * np.count_nonzero(bits == 0, axis=0)
    bubbles = int(np.count_nonzero(np.any(np.diff(bits, axis=1) > 0, axis=1)))
    reversals = int(np.count_nonzero(np.diff(codes) < 0))
    return {
        "dnl": dnl,
        "missing": missing,
        "lsb": lsb,
        "thresholds": thresholds,
        "bubbles": bubbles,
        "reversals": reversals,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tdc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lead, supply, levels = read_record(os.path.join(folder, RECORD))
        bits, unsettled = decide(supply, levels)
        result = analyse(lead, bits)
    except RecordError as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1

    for value in result["dnl"]:
        print(f"dnl_lsb = {value:.4f}")
    print(f"missing_codes = {result['missing']}")
    print(f"lsb_ps = {result['lsb']:.3f}")
    for stage, value in enumerate(result["thresholds"]):
        print(f"threshold{stage}_ps = {value:.3f}")
    print(f"bubbles = {result['bubbles']}")
    print(f"code_reversals = {result['reversals']}")
    print(f"unsettled_outputs = {unsettled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
