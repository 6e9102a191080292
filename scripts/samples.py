#!/usr/bin/env python3
# Mismatch samples of the reverse rotation and the kick-3 sequence

import argparse
import csv
import re
import sys
from pathlib import Path

GROWTH_ROW = "rotation_reverse_decays_mismatch"
LEAD_ROW = "sequence_mismatch"
SAMPLE = re.compile(r"^(\S+) .* sample (\d+)$")


class SampleError(ValueError):
    """A values file that does not give every sample."""


def read_samples(paths):
    """Corner, then reverse growth and leads of each sample, from signoff values files."""
    growth, leads, corners = {}, {}, set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SampleError(f"{path}: no such file")
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or not {"row", "where", "value"} <= set(rows[0]):
            raise SampleError(f"{path}: not a values file with row, where and value columns")
        for row in rows:
            if row["row"] not in (GROWTH_ROW, LEAD_ROW):
                continue
            found = SAMPLE.match(row["where"])
            if not found:
                raise SampleError(f"{path}: {row['row']} without a sample number: {row['where']!r}")
            try:
                value = float(row["value"])
            except ValueError:
                raise SampleError(f"{path}: {row['row']} sample {found[2]}: {row['value']!r} is no number") from None
            corners.add(found[1])
            sample = int(found[2])
            if row["row"] == GROWTH_ROW:
                growth[sample] = value
            else:
                leads.setdefault(sample, []).append(value)

    # Check that both rows cover the same samples at one corner
    if not growth or not leads:
        raise SampleError(f"no samples of {GROWTH_ROW if not growth else LEAD_ROW}")
    if set(growth) != set(leads):
        raise SampleError(f"samples differ: {sorted(set(growth) ^ set(leads))}")
    if len(corners) != 1:
        raise SampleError(f"samples from more than one corner: {sorted(corners)}")
    return corners.pop(), growth, leads


def write_record(path, corner, growth, leads, sources):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# written by scripts/samples.py from {', '.join(str(source) for source in sources)}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "reverse_growth_per_ns", "lead_min_deg", "lead_max_deg"])
        for sample in sorted(growth):
            writer.writerow([corner, sample, f"{growth[sample]:.4g}", f"{min(leads[sample]):.4g}",
                             f"{max(leads[sample]):.4g}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("values", nargs="+")
    arguments = parser.parse_args()
    try:
        corner, growth, leads = read_samples(arguments.values)
    except SampleError as error:
        sys.exit(f"samples.py: {error}")
    write_record(arguments.output, corner, growth, leads, arguments.values)
    growing = sorted(sample for sample, value in growth.items() if value > 0)
    worst = min(min(values) for values in leads.values())
    print(f"{len(growth)} samples at {corner}: reverse rotation grows in {len(growing)} ({growing}),"
          f" least lead {worst:.2f} deg; wrote {arguments.output}")


if __name__ == "__main__":
    main()
