#!/usr/bin/env python3
"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import inl  # noqa: E402

# Floating current of one millitesla between the drains, as the noise bench refers it
# (half of the 6.48 nA/mT difference current)
NA_PER_MT = 3.24

SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def read_columns(path, count):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != count:
            raise PlotError(f"{path}:{number}: expected {count} columns, got {text!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {text!r}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return rows


def finish(figure, out, footer):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def corner_files(spec_dir, bench, name, corners, what):
    """A bench's file at each corner, or None while the bench writes none"""
    files = {corner: spec_dir / bench / corner / name for corner in corners}
    missing = [corner for corner, path in files.items() if not path.is_file()]
    if len(missing) == len(corners):
        return None
    if missing:
        raise PlotError(f"{what} missing at {', '.join(missing)}")
    return files


def noise_density(spec_dir, corners, out, footer):
    """Input-referred field noise density at each corner, or None while the bench writes none"""
    files = corner_files(spec_dir, "noise", "noise_density.txt", corners, "noise density")
    if files is None:
        return None

    # Convert A/rtHz of floating current to uT/rtHz of field
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        rows = read_columns(files[corner], 2)
        hertz = [row[0] for row in rows]
        density = [row[1] * 1e9 / NA_PER_MT * 1e3 for row in rows]
        axes.loglog(hertz, density, label=corner)
    axes.set_xlabel("Frequency, Hz")
    axes.set_ylabel("Field noise, uT/rtHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, out, footer)
    return out


def linearity_points(path):
    """Transistor codes of the linearity record, as {corner: [(field, code)]}"""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    header = None
    points = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == "Field, mT":
            header = cells
            continue
        if header is None or len(cells) != len(header) or set(cells[0]) <= {"-"}:
            continue
        for column, name in enumerate(header):
            if name.endswith(" code") and name != "Ideal code":
                try:
                    points.setdefault(name[:-5], []).append((float(cells[0]), int(cells[column])))
                except ValueError:
                    raise PlotError(f"{path}: not a number in {line!r}") from None
    if not points:
        raise PlotError(f"{path}: no table of codes")
    return points


def transfer(spec_dir, corners, linearity_md, out, footer):
    """Model transfer curve and its INL at 512 clocks at each corner, or None while the model writes none"""
    files = corner_files(spec_dir, "model", "model_512.txt", corners, "model codes")
    if files is None:
        return None
    transistors = linearity_points(linearity_md)

    # Plot each corner's codes and their residue from its own best line
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in corners:
        try:
            pairs = inl.read_pairs(files[corner])
            slope, offset = inl.best_fit(pairs)
        except ValueError as error:
            raise PlotError(str(error)) from None
        fields = [field for field, _ in pairs]
        upper.plot(fields, [code for _, code in pairs], linewidth=0.8, label=f"model, {corner}")
        lower.plot(fields, [code - (offset + slope * field) for field, code in pairs], marker=".", linewidth=0.8,
                   label=f"model, {corner}")

    # Add the transistor codes of the linearity record
    for corner, pairs in sorted(transistors.items()):
        try:
            slope, offset = inl.best_fit(pairs)
        except ValueError as error:
            raise PlotError(str(error)) from None
        fields = [field for field, _ in pairs]
        upper.plot(fields, [code for _, code in pairs], linestyle="none", marker="o", markersize=3, fillstyle="none",
                   label=f"transistors, {corner}")
        lower.plot(fields, [code - (offset + slope * field) for field, code in pairs], linestyle="none", marker="o",
                   markersize=3, fillstyle="none", label=f"transistors, {corner}")
    upper.set_ylabel("Code, counts")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=6)
    lower.set_xlabel("Field, mT")
    lower.set_ylabel("INL, counts")
    lower.grid(True, linewidth=0.3)
    finish(figure, out, footer)
    return out


def waveform(spec_dir, out, footer):
    """Integrator outputs over one transistor conversion at tt, or None while the bench writes none"""
    path = spec_dir / "convert_pos" / "tt" / "integrator.txt"
    if not path.is_file():
        return None
    rows = read_columns(path, 4)

    # Plot both outputs against time in microseconds
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([row[0] * 1e6 for row in rows], [row[1] for row in rows], linewidth=0.8, label="outp")
    axes.plot([row[2] * 1e6 for row in rows], [row[3] for row in rows], linewidth=0.8, label="outn")
    axes.set_xlabel("Time, us")
    axes.set_ylabel("Integrator output, V")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, out, footer)
    return out
