#!/usr/bin/env python3
"""Kelmag model bench"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import inl  # noqa: E402
import model_params  # noqa: E402

FIELDS_512 = [-50 + 2.5 * step for step in range(41)]
FIELDS_128 = [25.0, -25.0]
SEQUENCER_IMAGE = "build/rtl/kelmag_seq.vvp"
COSIM_ARGUMENT = "$ROOT/" + SEQUENCER_IMAGE

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Figures that each block run must print, and the model parameter each one gives
BLOCK_RUNS = {
    "model_core": ["tail_ua", "ref_pos_ua", "ref_neg_ua", "inj_ua", "ota_lag_ns", "cap_ac_pf"],
    "model_switches": ["int_rst_rise_ns", "int_rst_fall_ns", "sel_int_rise_ns", "sel_int_fall_ns",
                       "short_rise_ns", "short_fall_ns", "ref_on_rise_ns", "ref_on_fall_ns",
                       "inj_rise_ns", "inj_fall_ns"],
    "model_comparator": ["cmp_offset_mv", "cmp_lag_ns", "cmp_delay_ns"],
    "model_integrator": ["open_step_mv", "close_step_mv"],
}
INTEGRATOR_PARAMETERS = ["cap_pf", "loss_pct", "leak_ns", "swing_pos_v", "swing_neg_v"]
POSITIVE = ["tail_ua", "ref_pos_ua", "ref_neg_ua", "inj_ua", "cap_pf", "swing_pos_v", "swing_neg_v"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def field_name(field):
    sign = "n" if field < 0 else "p"
    return sign + f"{abs(field):g}".replace(".", "p")


def environment():
    values = {}
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def run(command, work, log_name):
    log_path = work / log_name
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return text


def run_spice(name, body, env, work):
    # Put the corner's models and cells under the deck's own title line
    title, _, rest = body.partition("\n")
    header = os.path.relpath(env["SIGNOFF_HEADER"], work)
    netlist = os.path.relpath(env["SIGNOFF_NETLIST"], work)
    deck = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    (work / f"{name}.sp").write_text(deck)
    progress(f"{name} at {env['SIGNOFF_CORNER']}")
    log = run(["ngspice", "-b", f"{name}.sp"], work, f"{name}.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    return log


def read_figures(log, names, origin):
    found = {}
    for line in log.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{origin} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def inline(path):
    text = []
    for line in path.read_text().splitlines(keepends=True):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            text.append(inline(path.parent / match.group(1)))
        else:
            text.append(line)
    return "".join(text)


def link_sequencer(work):
    # Link the sequencer image under a lower-case name, because ngspice
    # lower-cases the co-simulation argument and the folder may not be.
    image = ROOT / SEQUENCER_IMAGE
    if not image.is_file():
        raise BenchError(f"{SEQUENCER_IMAGE} is missing, run make rtl")
    link = work / "kelmag_seq.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)


def convert_on_transistors(field, env, work):
    harness = inline(ROOT / "benches" / "convert.spice")
    if COSIM_ARGUMENT not in harness:
        raise BenchError(f"the conversion harness no longer names {COSIM_ARGUMENT}")
    harness = harness.replace(COSIM_ARGUMENT, "./kelmag_seq.vvp")
    name = f"convert_{field_name(field)}"
    body = f"* Kelmag conversion of {field:+g} mT\n.param field={field / 1000:g}\n{harness}.end\n"
    log = run_spice(name, body, env, work)
    figures = read_figures(log, ["t_valid", "code"], name)
    code = figures["code"]
    if abs(code - round(code)) > 1e-6:
        raise BenchError(f"{name}: code {code} is not an integer")
    return int(round(code))


def convert_on_model(fields, clocks, parameters_path, image, work):
    fields_path = work / f"fields_{clocks}.txt"
    fields_path.write_text("".join(f"{field:g}\n" for field in fields))
    progress(f"model over {len(fields)} fields at {clocks} clocks")
    log = run(["vvp", "-n", str(image), f"+params={parameters_path.name}", f"+fields={fields_path.name}",
               f"+clocks={clocks}"], work, f"model_{clocks}.log")
    codes = []
    for line in log.splitlines():
        match = re.match(rf"conversion (\d+) field ({NUMBER}) clocks (\d+) code (-?\d+) overrange (\d)", line)
        if match:
            codes.append((float(match.group(2)), int(match.group(4)), int(match.group(5))))
    if len(codes) != len(fields):
        raise BenchError(f"the model converted {len(codes)} of {len(fields)} fields at {clocks} clocks")
    pairs = []
    for field, (read_field, code, overrange) in zip(fields, codes):
        if abs(read_field - field) > 1e-6:
            raise BenchError(f"the model converted {read_field} mT where {field} mT was asked")
        if overrange:
            raise BenchError(f"the model reads {field} mT as over range")
        pairs.append((field, code))
    return pairs


def write_pairs(path, pairs, title):
    path.write_text(f"# {title}\n" + "".join(f"{field:g} {code}\n" for field, code in pairs))


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(SPICEINIT)

    # Start row 2's transistor conversions, which need no parameter, beside the block runs
    link_sequencer(work)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=len(FIELDS_128))
    conversions = [pool.submit(convert_on_transistors, field, env, work) for field in FIELDS_128]

    # Measure every block the model needs at this corner
    parameters = {}
    extra = {}
    for name, figures in BLOCK_RUNS.items():
        log = run_spice(name, (ROOT / "benches" / f"{name}.sp").read_text(), env, work)
        values = read_figures(log, figures, name)
        parameters.update({key: value for key, value in values.items() if key != "cap_ac_pf"})
        extra.update({key: value for key, value in values.items() if key == "cap_ac_pf"})
    try:
        integrator = model_params.integrator_parameters(str(work / "model_integrator.txt"))
    except (OSError, ValueError) as error:
        raise BenchError(f"model_integrator: {error}") from None
    parameters.update({name: integrator[name] for name in INTEGRATOR_PARAMETERS})
    extra["ota_gain_rest"] = integrator["ota_gain_rest"]
    extra["swing_ends_found"] = integrator["swing_ends_found"]
    for name in POSITIVE:
        if not parameters[name] > 0:
            raise BenchError(f"{name} reads {parameters[name]:g}, which must be positive")

    # Write the parameters and compile the model with the sequencer
    parameters_path = work / "model_params.txt"
    parameters_path.write_text(f"# Kelmag model parameters at {env['SIGNOFF_CORNER']}\n"
                               + "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    image = work / "model_tb.vvp"
    sources = (ROOT / "rtl" / "model" / "model.f").read_text().split()
    run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image)]
        + [str(ROOT / source) for source in sources]
        + [str(ROOT / "rtl" / "kelmag_seq.sv"), str(ROOT / "benches" / "model_tb.sv")], work, "iverilog.log")

    # Convert 41 fields at 512 clocks and row 2's fields at 128 clocks
    model_512 = convert_on_model(FIELDS_512, 512, parameters_path, image, work)
    model_128 = convert_on_model(FIELDS_128, 128, parameters_path, image, work)
    write_pairs(work / "model_512.txt", model_512, "field in mT, model code at 512 clocks")
    write_pairs(work / "model_128.txt", model_128, "field in mT, model code at 128 clocks")
    inl_counts, inl_field, slope, offset = inl.inl(model_512)

    # Collect row 2's conversions on transistors
    transistor_128 = [(field, conversion.result()) for field, conversion in zip(FIELDS_128, conversions)]
    pool.shutdown()
    write_pairs(work / "transistor_128.txt", transistor_128, "field in mT, transistor code at 128 clocks")
    agree_counts, agree_field = inl.agreement(model_128, transistor_128)

    # Print the parameters, the codes and the two figures
    for name, value in {**parameters, **extra}.items():
        print(f"{name} = {value:.6g}")
    for field, code in model_512:
        print(f"code512_{field_name(field)} = {code}")
    for field, code in model_128:
        print(f"code128_{field_name(field)} = {code}")
    for field, code in transistor_128:
        print(f"transistor_code128_{field_name(field)} = {code}")
    print(f"gain_counts_per_mt = {slope:.6g}")
    print(f"offset_counts = {offset:.6g}")
    print(f"inl_field_mt = {inl_field:g}")
    print(f"inl_counts = {inl_counts:.6g}")
    print(f"agree_field_mt = {agree_field:g}")
    print(f"agree_counts = {agree_counts:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        progress(f"FAILED: {error}")
        sys.exit(1)
