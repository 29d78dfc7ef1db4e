#!/usr/bin/env python3
"""Linearity record"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import inl  # noqa: E402
from record import FIGURE, run_name, table, write_results  # noqa: E402

COUNTS_PER_MT = 10.24


def conversion(spec_dir, corner, field):
    # Match the run folder by value, because signoff writes 0 as 0.0
    log = spec_dir / "linearity" / f"{corner}_field_{field}" / "run.log"
    for folder in (spec_dir / "linearity").glob(f"{corner}_field_*"):
        try:
            if float(folder.name.rsplit("_field_", 1)[1]) == float(field):
                log = folder / "run.log"
        except ValueError:
            pass
    found = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    pass
    return found


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: linearity_record.py OUT_DIR CORNERS FIELDS DOC")
    spec_dir = Path(sys.argv[1]) / "spec"
    corners = [name for name in sys.argv[2].split(",") if name]
    fields = [name for name in sys.argv[3].split(",") if name]
    doc = Path(sys.argv[4])
    pairs_dir = Path(sys.argv[1]) / "pairs"
    pairs_dir.mkdir(parents=True, exist_ok=True)

    # Collect the codes of every conversion
    codes, failures = {}, 0
    for corner in corners:
        for field in fields:
            found = conversion(spec_dir, corner, field)
            millitesla = float(field) * 1000
            if "code" not in found:
                failures += 1
                print(f"linearity: FAIL {corner} at {millitesla:g} mT gave no code")
                continue
            codes[(corner, field)] = int(found["code"])
            flag = " (overrange)" if found.get("overrange", 0) else ""
            print(f"linearity: {corner} at {millitesla:g} mT reads {int(found['code'])}{flag}")

    # Fit each corner's codes and find the worst residue
    fits = {}
    for corner in corners:
        pairs = [(float(field) * 1000, codes[(corner, field)]) for field in fields if (corner, field) in codes]
        (pairs_dir / f"{corner}.txt").write_text("".join(f"{x:g} {y:d}\n" for x, y in pairs))
        try:
            counts, where, slope, offset = inl.inl(pairs)
        except ValueError as error:
            failures += 1
            print(f"linearity: FAIL {corner}: {error}")
            continue
        fits[corner] = (counts, where, slope, offset)
        print(f"linearity: {corner} inl_counts = {counts:.3f} at {where:g} mT, "
              f"{slope:.4f} counts/mT, offset {offset:.3f} counts")

    # Write the results into the document
    commit, when = run_name()
    code_rows = []
    for field in fields:
        millitesla = float(field) * 1000
        row = [f"{millitesla:g}", f"{COUNTS_PER_MT * millitesla:g}"]
        for corner in corners:
            code = codes.get((corner, field))
            if code is None or corner not in fits:
                row += [str(code) if code is not None else "no code", ""]
                continue
            _, _, slope, offset = fits[corner]
            row += [str(code), f"{code - (offset + slope * millitesla):+.3f}"]
        code_rows.append(row)
    header = ["Field, mT", "Ideal code"]
    for corner in corners:
        header += [f"{corner} code", f"{corner} residue"]
    fit_rows = [[corner, f"{fit[0]:.3f}", f"{fit[1]:g}", f"{fit[2]:.4f}", f"{fit[3]:.3f}"] for corner, fit in fits.items()]
    results = [
        "## Results",
        "",
        f"Run on commit {commit}, {when}, on the transistor netlists, the core extracted. "
        f"{len(codes)} of {len(corners) * len(fields)} conversions gave a code.",
        "",
        table(header, code_rows),
        "",
        table(["Corner", "INL, counts", "Worst at, mT", "Gain, counts/mT", "Offset, counts"], fit_rows)
        if fit_rows else "No corner gave enough codes for an INL.",
        "",
    ]
    write_results(doc, "Linearity", results)
    print(f"linearity: {len(codes)} conversions read, {failures} failures; written to {doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
