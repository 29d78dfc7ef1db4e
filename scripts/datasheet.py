#!/usr/bin/env python3
"""Kelmag datasheet"""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED_MARK = "* core, extracted by Magic"
CORE_BLOCKS = ["magfet", "returns", "ota", "cgm", "cmfb", "intcap"]

# Benches that are not circuits, by the source they stand for
COMMAND_SOURCES = {"model": "model", "logic": "logic bench", "flow": "stock flow"}

# Benches with no analog corner, by the corners they stand for
OWN_CORNERS = {"logic": "none (Icarus)", "flow": "slow and fast (the flow's own)"}

NOISE_NOTE = "an estimate from `.noise` of the {core} core, because ngspice has no periodic noise analysis"

SEQUENCER_PORTS = {
    "clk": "16 MHz clock",
    "rst_n": "asynchronous reset, active low, which returns the sequencer to idle with `valid` low",
    "start": "starts one conversion on a rising clock edge, ignored while busy",
    "len512": "integration length, 0 for 128 clocks and 1 for 512 clocks, sampled at the start",
    "test": "adds the injector current of +25 mT for the conversion, sampled at the start",
    "cmp": "comparator decision, latched on the falling clock edge",
    "int_rst": "holds the integrator in reset",
    "sel_int": "steers the drains to the integrator",
    "short_d": "shorts the drains outside the integration window",
    "ref_on": "switches the reference current onto the integrator",
    "ref_neg": "selects the sign of the reference",
    "inj_on": "switches the test injector on",
    "code": "signed result, held until the next conversion ends",
    "valid": "a result is ready",
    "overrange": "the de-integration reached 1024 clocks and the code saturated",
    "busy": "a conversion is running",
}

FRONT_END_PINS = [
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "supply", "ground"),
    ("iref", "in", "10 uA bench reference current, into the bias cell"),
    ("ms", "inout", "source of the MAGFET halves"),
    ("tail", "inout", "40 uA tail sink of the halves, joined to `ms` through the sensor"),
    ("da", "inout", "drain of half A"),
    ("db", "inout", "drain of half B"),
    ("outp", "out", "positive integrator output"),
    ("outn", "out", "negative integrator output"),
    ("clk", "in", "16 MHz clock, gated to the comparator in the sign and de-integrate phases"),
    ("int_rst", "in", "integrator reset, from the sequencer"),
    ("sel_int", "in", "drain steering to the integrator, from the sequencer"),
    ("short_d", "in", "drain short, from the sequencer"),
    ("ref_on", "in", "reference on, from the sequencer"),
    ("ref_neg", "in", "reference sign, from the sequencer"),
    ("inj_on", "in", "test injector on, from the sequencer"),
    ("cmp", "out", "comparator decision, to the sequencer"),
]


class DatasheetError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: missing")
    return path


def load_config(path):
    """Rows and corners of a sign-off configuration, included files first"""
    with open(need(path), "rb") as stream:
        config = tomllib.load(stream)
    rows, corners = [], []
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(ROOT / included)
        rows += more_rows
        corners += more_corners
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    return rows, corners


def markdown_rows(path, header):
    lines = [line for line in need(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if cells[0] != header:
        raise DatasheetError(f"{path}: header {cells[0]} instead of {header}")
    rows = []
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(row)} cells instead of {len(header)}")
        rows.append(dict(zip(header, row)))
    return rows


def read_values(path):
    with open(need(path), newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} instead of {VALUES_HEADER}")
        values = {}
        for number, row in enumerate(reader, 2):
            if len(row) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: cannot read {row}")
            try:
                float(row[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {row[2]!r} is not a number") from None
            values.setdefault(row[0], []).append(dict(zip(VALUES_HEADER, row)))
    return values


def numbers(text):
    return [float(word) for word in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", text)]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def source_of(spec_dir, bench, values):
    """Where a bench's figures come from, judged by the cells it simulated"""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if values and all(value["netlist"] == "configured" for value in values):
        return "command bench"
    runs = sorted((spec_dir / bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"{spec_dir / bench}: no run holds a cells.spice")
    kinds = set()
    for path in runs:
        text = path.read_text()
        blocks = sorted(set(re.findall(rf"^\.subckt\s+({'|'.join(CORE_BLOCKS)})\s", text, re.M)))
        kinds.add((EXTRACTED_MARK in text, tuple(blocks)))
    if len(kinds) != 1:
        raise DatasheetError(f"{spec_dir / bench}: runs disagree on the core's netlist")
    extracted, blocks = kinds.pop()
    if extracted and blocks:
        return f"extracted layout, with a schematic {' and '.join(blocks)} beside it"
    return "extracted layout" if extracted else "schematic"


class Run:
    """One configuration's rows, joined with what its sign-off run left"""

    def __init__(self, name, config):
        self.name = name
        self.folder = ROOT / "build" / "signoff" / name
        self.spec_dir = self.folder / "spec"
        self.rows, corners = load_config(ROOT / config)
        if not corners:
            raise DatasheetError(f"{config}: no corners")
        self.corner_records = corners
        self.corners = [corner["name"] for corner in corners]
        self.table = markdown_rows(self.spec_dir / "table.md", TABLE_HEADER)
        self.values = read_values(self.spec_dir / "values.csv")
        report = json.loads(need(self.folder / "report.json").read_text())
        for key in ("verdict", "figures", "checks"):
            if key not in report:
                raise DatasheetError(f"{self.folder / 'report.json'}: no {key}")
        if "spec" not in report["checks"]:
            raise DatasheetError(f"{self.folder / 'report.json'}: no spec check")
        self.report = report
        self.finished = datetime.datetime.fromtimestamp((self.folder / "report.json").stat().st_mtime, datetime.timezone.utc)
        self.join()

    def join(self):
        # Match each table line to the next row with its words and limits
        lines = list(self.table)
        for row in self.rows:
            row["line"] = None
            if lines and lines[0]["Row"] == row.get("about", row["name"]):
                line = lines.pop(0)
                expected = [value for value in (row.get("min"), row.get("max")) if value is not None]
                if numbers(line["Limit"]) != [float(value) for value in expected]:
                    raise DatasheetError(f"{self.name}: limits of {row['name']} read {line['Limit']!r}")
                row["line"] = line
        if lines:
            raise DatasheetError(f"{self.name}: table line {lines[0]['Row']!r} matches no row")

        # A row without figures is one whose bench is not built
        for row in self.rows:
            bench = row["figure"].split(".")[0]
            row["bench"] = bench
            row["built"] = row["name"] in self.values
            if row["built"] and row["line"] is None:
                raise DatasheetError(f"{self.name}: {row['name']} has figures but no line in table.md")
            if not row["built"] and row["line"] is not None and row["line"]["Worst"]:
                raise DatasheetError(f"{self.name}: {row['name']} has a worst figure in table.md but none in values.csv")
            row["source"] = source_of(self.spec_dir, bench, self.values[row["name"]]) if row["built"] else COMMAND_SOURCES.get(bench, "")

    def status(self, row):
        """Signoff's verdict on a row, which may differ from its table's words"""
        if not row["built"]:
            return "not built"
        items = [item for item in self.report["checks"]["spec"].get("items", [])
                 if item.get("name") == row["name"] or item.get("name", "").startswith(row["name"] + "/")]
        states = {item.get("status") for item in items}
        if not items:
            status = row["line"]["Status"].removesuffix(" (stretch)")
            # Drop the table's netlist words, which the source column gives
            word = status.split(" on the ")[0]
            word = "met" if word.startswith("met") else word
        elif states <= {"pass"}:
            word = "met"
        elif all(item.get("pending") for item in items if item.get("status") != "pass"):
            word = "open, see `signoff/pending`"
        else:
            word = "failed"
        return f"{word} (stretch)" if row.get("stretch") else word


def describe(row):
    words = row.get("about", row["name"])
    words = words[0].upper() + words[1:]
    if row["bench"] == "noise":
        core = "extracted" if row["source"] == "extracted layout" else "schematic"
        words = words.removesuffix(", an estimate") + ", " + NOISE_NOTE.format(core=core)
    return words


def row_table(run, rows):
    lines = ["| Row | Limit | Worst | Corner | Bench | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["built"]:
            worst, corner = row["line"]["Worst"], OWN_CORNERS.get(row["bench"], row["line"]["Where"])
        else:
            worst, corner = "not built", ""
        lines.append(f"| {describe(row)} | {limit_text(row)} | {worst} | {corner} | `{row['bench']}` | {row['source'] or 'not built'} | {run.status(row)} |")
    return "\n".join(lines)


def sequencer_ports():
    text = need(ROOT / "rtl" / "kelmag_seq.sv").read_text()
    header = re.search(r"module\s+kelmag_seq\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError("rtl/kelmag_seq.sv: no port list of kelmag_seq")
    ports = []
    for line in header.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        match = re.fullmatch(r"(input|output)\s+logic\s*(signed\s*)?(\[(\d+):0\])?\s*(\w+)", line)
        if not match:
            raise DatasheetError(f"rtl/kelmag_seq.sv: cannot read port {line!r}")
        width = int(match.group(4)) + 1 if match.group(4) else 1
        ports.append((match.group(5), width, "in" if match.group(1) == "input" else "out", bool(match.group(2))))
    names = [name for name, *_ in ports]
    if set(names) != set(SEQUENCER_PORTS):
        raise DatasheetError(f"rtl/kelmag_seq.sv: ports {sorted(set(names) ^ set(SEQUENCER_PORTS))} differ from the datasheet's")
    lines = ["| Port | Width | Direction | Function |", "|---|---|---|---|"]
    for name, width, direction, signed in ports:
        kind = f"{width}, signed" if signed else str(width)
        lines.append(f"| `{name}` | {kind} | {direction} | {SEQUENCER_PORTS[name]} |")
    return "\n".join(lines)


def front_end_pins():
    text = need(ROOT / "spice" / "kelmag_afe.spice").read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+kelmag_afe\s+(.*)$", text, re.M)
    if not match:
        raise DatasheetError("spice/kelmag_afe.spice: no kelmag_afe subcircuit")
    names = match.group(1).split()
    if names != [name for name, *_ in FRONT_END_PINS]:
        raise DatasheetError(f"spice/kelmag_afe.spice: pins {names} differ from the datasheet's")
    lines = ["| Pin | Direction | Function |", "|---|---|---|"]
    lines += [f"| `{name}` | {direction} | {words} |" for name, direction, words in FRONT_END_PINS]
    return "\n".join(lines)


def corner_table(records):
    lines = ["| Corner | Process | Supply, V | Temperature, °C | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in records:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"corner {corner.get('name', '?')} has no {key}")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {corner.get('res', 'typical')} |")
    return "\n".join(lines)


def layout_checks(report):
    sentences = []
    for check, words in (("drc", "DRC"), ("lvs", "LVS")):
        entry = report["checks"].get(check)
        if entry is None:
            raise DatasheetError(f"build/signoff/core/report.json: no {check} check")
        texts = "; ".join(item.get("text", "") for item in entry.get("items", []))
        sentences.append(f"{words} {'passed' if entry['status'] == 'pass' else entry['status']} ({texts})")
    return " and ".join(sentences)


def logic_power(kelmag):
    path = kelmag.spec_dir / "flow" / "tt" / "command.log"
    need(path)
    found = dict(re.findall(r"^power_(\w+)_uw = ([0-9.]+)$", path.read_text(), re.MULTILINE))
    if "typical" not in found:
        raise DatasheetError(f"{path}: no power_typical_uw")
    analog = [float(value["value"]) for value in kelmag.values.get("row7_supply_current", []) if value["where"] == "tt"]
    if len(analog) != 1:
        raise DatasheetError("values.csv: no single row7_supply_current at tt")
    microamps = float(found["typical"]) / 1.8
    return (f"Row 7 reads the analog channel's current on transistors ({analog[0]:.1f} uA at tt, `convert_pos` bench). "
            f"The sequencer takes {float(found['typical']):.1f} uW at 16 MHz at the typical corner in the flow's power report "
            f"(`flow` bench), about {microamps:.1f} uA at 1.8 V, so the whole channel draws about {analog[0] + microamps:.0f} uA "
            f"of the 250 uA that row 7 allows.")


def linearity_run():
    for line in (ROOT / "doc" / "linearity.md").read_text().splitlines():
        found = re.match(r"(?:Simulated|Run) on (.*?), (\d{4}-\d\d-\d\d)", line)
        if found:
            return f"run on {found.group(1)}, {found.group(2)}"
    raise DatasheetError("doc/linearity.md: no line naming its run")


def layout_commit():
    log = subprocess.run(["git", "log", "-1", "--format=%h", "--", "doc/core_layout.png"], cwd=ROOT, capture_output=True, text=True)
    return log.stdout.strip() or "an uncommitted tree"


def run_name(given):
    if given:
        return given
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        raise DatasheetError("no git commit to name the run by")
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="Write the Kelmag datasheet from the sign-off outputs")
    parser.add_argument("--run", help="words that name the run, such as 'commit abc1234'; the worktree's commit by default")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args()

    try:
        print("datasheet: reading build/signoff/kelmag and build/signoff/core")
        kelmag = Run("kelmag", "signoff/kelmag.toml")
        core = Run("core", "signoff/core.toml")
        run = run_name(args.run)
        finished = max(kelmag.finished, core.finished).strftime("%Y-%m-%d %H:%M UTC")
        area = core.report["figures"].get("core.area_um2")
        if area is None:
            raise DatasheetError("build/signoff/core/report.json: no core.area_um2")
        need(ROOT / "doc" / "core_layout.png")

        # Split the specification's rows from the project's own
        locked_rows = {row["name"] for row in load_config(ROOT / "signoff" / "kelmag.limits.toml")[0]}
        spec_rows = [row for row in kelmag.rows if row["name"] in locked_rows]
        own_rows = [row for row in kelmag.rows if row["name"] not in locked_rows]
        for row in kelmag.rows + core.rows:
            print(f"datasheet: {row['name']}: {kelmag.status(row) if row in kelmag.rows else core.status(row)}, {row['source'] or 'not built'}")

        # Draw the plots that have their data
        footer = f"Kelmag, sign-off run of {run}, {finished}"
        noise_png = plots.noise_density(kelmag.spec_dir, kelmag.corners, ROOT / "doc" / "noise_density.png", footer)
        transfer_footer = f"Kelmag, model from the sign-off run of {run}, {finished}; transistors from the linearity record, {linearity_run()}"
        transfer_png = plots.transfer(kelmag.spec_dir, kelmag.corners, ROOT / "doc" / "linearity.md", ROOT / "doc" / "transfer.png", transfer_footer)
        waveform_png = plots.waveform(kelmag.spec_dir, ROOT / "doc" / "conversion.png", footer)
        print(f"datasheet: noise density plot {'drawn' if noise_png else 'not built'}")
        print(f"datasheet: transfer curve plot {'drawn' if transfer_png else 'not built'}")
        print(f"datasheet: conversion waveform plot {'drawn' if waveform_png else 'not built'}")

        text = render(kelmag, core, spec_rows, own_rows, run, finished, area, noise_png, transfer_png, waveform_png)
        out = ROOT / args.out
        out.write_text(text)
        print(f"datasheet: wrote {args.out}")
        return 0
    except (DatasheetError, plots.PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: ERROR {error}")
        return 1


def render(kelmag, core, spec_rows, own_rows, run, finished, area, noise_png, transfer_png, waveform_png):
    verdicts = f"`signoff/kelmag.toml` ended in SIGNOFF {kelmag.report['verdict']} and `signoff/core.toml` in SIGNOFF {core.report['verdict']}"

    if noise_png:
        noise = (f"![Noise density](noise_density.png)\n\n"
                 f"*Input-referred field noise density of the extracted core in the integrate phase, "
                 f"from the `noise` bench of the sign-off run of {run} ({finished}).*")
    else:
        noise = ("The noise density plot is not built, because the `noise` bench does not write its density yet. "
                 "Its integrated figure is in the table above.")
    if transfer_png:
        transfer = (f"![Transfer curve and INL](transfer.png)\n\n"
                    f"*Code against field at 512 clocks and its INL against each corner's best-fit line, from the real-number model "
                    f"in the sign-off run of {run} ({finished}), with the transistor codes of the linearity record beside it "
                    f"({linearity_run()}).*")
    else:
        transfer = "The transfer curve and INL of the real-number model are not built yet."
    if waveform_png:
        waveform = (f"![Integrator outputs over a conversion](conversion.png)\n\n"
                    f"*Integrator outputs over a 128-clock conversion of +25 mT at tt on transistors with the core extracted, "
                    f"from the `convert_pos` bench of the sign-off run of {run} ({finished}).*")
    else:
        waveform = "The conversion waveform plot is not built, because the `convert_pos` bench does not write its waveform."

    return f"""<!-- Written by scripts/datasheet.py (make datasheet) from the sign-off run of {run}, {finished}. Do not edit. -->
# Kelmag datasheet

Kelmag converts a magnetic field to a signed 11-bit code on SKY130. A split-drain MAGFET sits with both drains at the virtual ground of a fully differential folded-cascode integrator, so the drain difference current that the field causes is integrated directly. A dual-slope conversion then measures the integrated charge against a switched reference current of ±0.324 uA. The gain is 2.56 counts/mT at 128 clocks and 10.24 counts/mT at 512 clocks, over ±50 mT. A test mode adds the current of +25 mT from an on-chip injector, so that a tester can check the gain without a magnet.

## Block diagram

```
             vdd
              |
     current returns A, B  <-- drain CM amplifier (trim)
              |  da, db
   MAGFET halves (gate vg, source ms, 40 uA tail)
              |
   steering switches (si, ss) ----- reference ±0.324 uA, injector +0.162 uA (refgen)
              |  ip, in
   folded-cascode OTA, 2 x 24 pF with lag resistors, CMFB
              |  outp, outn
   comparator, clocked on the falling edge
              |  cmp
   sequencer (kelmag_seq) --> code, valid, overrange, busy
```

The integrator's core (halves, returns, OTA with its constant-gm bias, CMFB and capacitors) is drawn in Magic and simulated from its extraction. The bias cell, steering switches, drain CM amplifier, reference generator and comparator are schematics with estimated wire loads.

## Pins

The analog front end (`kelmag_afe`) has these pins.

{front_end_pins()}

The sequencer (`kelmag_seq`) has these ports. Its analog controls drive the front end's pins of the same names.

{sequencer_ports()}

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 1.62 to 1.98 V |
| Temperature | -10 to 85 °C |
| Clock `clk` | 16 MHz |
| Reference current `iref` | 10 uA |
| Field range | ±50 mT |

The benches run at these sign-off corners. A row is judged at every corner unless the specification names fewer, and the corner of its worst figure is given.

{corner_table(kelmag.corner_records)}

## Conversion

You start a conversion by holding `start` high on a rising clock edge while `busy` is low. A start while busy is ignored. The sequencer then runs these phases.

| Phase | Clocks | What happens |
|---|---|---|
| Reset | 16 | The integrator is held in reset and the drains are shorted. |
| Integrate | 128 or 512 | The drain difference current is integrated, for the length that `len512` had at the start. |
| Sign | 1 | The comparator reads the sign of the integrated charge on the falling edge. |
| De-integrate | up to 1024 | The reference of the opposite sign is integrated until the comparator flips. |

The number of de-integration clocks, with the sign of the field, is the code, round(N × ΔI / 0.324 uA), where N is the integration length and ΔI the drain difference current. When the code is ready, `valid` is asserted and the code is held until the next conversion ends. A de-integration that reaches 1024 clocks saturates the code at +1023 or -1024 and asserts `overrange`.

With `test` high at the start, the injector adds the current of +25 mT for that conversion, so a part with no field reads about +64 at 128 clocks. The difference between a conversion with the injector and one without it is row 3.

## Performance

The figures come from the sign-off run of {run}, finished {finished}. {verdicts}. Only SIGNOFF PASS is a sign-off. The worst figure is the one closest to its limit over the corners, and the source tells what the bench simulated: the extracted layout of the core beside the schematic cells, the schematics alone, or the real-number model. Rows that are not built yet read "not built" and are listed in `signoff/pending`.

These are the specification's rows.

{row_table(kelmag, spec_rows)}

{logic_power(kelmag)}

The INL of a set of codes is the largest absolute difference, in counts, between a code and the least-squares line through all the (field, code) pairs of that corner. The codes are the integers that the converter gives, so rounding is included, and the line takes out gain and offset.

These rows are the project's own, on the block benches of the same run.

{row_table(kelmag, own_rows)}

This row is judged on the drawn core alone (`signoff/core.toml`).

{row_table(core, core.rows)}

## Noise

{noise}

## Layout

![Drawn core](core_layout.png)

*The drawn core, as `make layout-png` drew it at commit {layout_commit()}.*

The core covers {area / 1e6:.3f} mm². In the sign-off run of {run}, {layout_checks(core.report)}.

## Transfer curve and linearity

{transfer}

## Conversion waveform

{waveform}
"""


if __name__ == "__main__":
    sys.exit(main())
