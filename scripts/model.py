#!/usr/bin/env python3
"""model: the loop model parameterised from block decks at one corner, beside ac_loop, as signoff's command bench."""

import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ac_loop  # noqa: E402
from ac_loop import BenchFault  # noqa: E402

# BLOCK DECKS
# Every name that each deck prints, each exactly once
OTA_NAMES = ("a0", "gbw", "ps_mag", "ps_re", "ps_im", "ps_hz", "ps_deg", "iout_source", "iout_sink", "vout_max",
             "vout_min", "vout_op")
BLOCKS = {
    "model_integ1": ("rin", "rin_tap", "cf", "rfb", "c1") + tuple(f"int1_{name}" for name in OTA_NAMES),
    "model_integ2": ("r2", "int2_cap_hz", "int2_cap_re", "int2_cap_im", "int2_ref_ratio") + tuple(f"int2_{name}" for name in OTA_NAMES),
    "model_carrier": ("rtri", "ctri", "rdc", "car_ref_ratio") + tuple(f"car_{name}" for name in OTA_NAMES),
    "model_pwm_stage": ("comp_vup", "comp_vdown", "dead_rise", "dead_fall",
                        "delay_rise", "delay_fall", "ron_p", "ron_n", "ifs"),
    "model_offsets": tuple(f"{name}_{side}" for side in ("p", "n") for name in (
        "int1_sum", "int1_out", "int2_sum", "int2_out", "comp_vup", "comp_vdown")),
}

# Parameters taken as a deck printed them: name, deck, analysis
DIRECT = [
    ("rin", "model_integ1", ".op"),
    ("rin_tap", "model_integ1", ".op, from the input to rin5"),
    ("cf", "model_integ1", ".ac at rin5 near the filter's pole"),
    ("rfb", "model_integ1", ".op"),
    ("c1", "model_integ1", ".ac"),
    ("r2", "model_integ2", ".op in reset"),
    ("int2_ref_ratio", "model_integ2", ".op"),
    ("rtri", "model_carrier", ".op in reset"),
    ("ctri", "model_carrier", ".ac"),
    ("rdc", "model_carrier", ".op"),
    ("car_ref_ratio", "model_carrier", ".op"),
    ("delay_rise", "model_pwm_stage", ".tran"),
    ("delay_fall", "model_pwm_stage", ".tran"),
    ("dead_rise", "model_pwm_stage", ".tran"),
    ("dead_fall", "model_pwm_stage", ".tran"),
    ("ron_p", "model_pwm_stage", ".op"),
    ("ron_n", "model_pwm_stage", ".op"),
]
OTAS = {"int1": "model_integ1", "int2": "model_integ2", "car": "model_carrier"}

# Bench elements that the model shares with ac_loop: parameter, element
BENCH_DECK = "benches/ac_loop_averaged.sp"
BENCH_ELEMENTS = [("vcm_ref", "vavcm"), ("vcm_r", "ravcm"), ("vcm_c", "cavcm"), ("r_load", "rarec"),
                  ("l_load", "larec")]
# Elements of the block decks that must equal the bench's, so that the OTAs are measured at the
# model's mid-rail: bench element, block deck, its element
BENCH_PAIRS = [(bench, deck, block) for deck in ("model_integ1", "model_integ2")
               for bench, block in (("vavcm", "vvcm"), ("ravcm", "rvcm"), ("cavcm", "cvcm"))]

UNITS = {"vbat": "V", "vlogic": "V", "vcm_ref": "V", "vcm_r": "ohm", "vcm_c": "F", "rin": "ohm", "rin_tap": "ohm",
         "cf": "F", "rfb": "ohm", "c1": "F", "r2": "ohm", "cz": "F", "c2": "F", "int2_ref_ratio": "V/V", "rtri": "ohm",
         "ctri": "F", "rdc": "ohm", "car_ref_ratio": "V/V", "comp_hyst": "V", "delay_rise": "s",
         "delay_fall": "s", "dead_rise": "s", "dead_fall": "s", "ron_p": "ohm", "ron_n": "ohm", "r_load": "ohm",
         "l_load": "H"}
UNITS |= {f"{ota}_{name}": text for ota in ("int1", "int2", "car") for name, text in (
    ("a0", "V/V"), ("gbw", "Hz"), ("iout_max", "A"), ("vout_min", "V"), ("vout_max", "V"), ("ps", "V/V"),
    ("ps_rate", "s"))}
UNITS |= {f"{block}_offset_{side}": "V" for block in ("int1", "int2", "comp") for side in ("p", "n")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 20k, 10p, 100u or 32, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchFault(f"{text} is not a SPICE value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def element_values(text, elements, deck):
    """{element: value} of two-node elements, each defined exactly once in text."""
    found = {}
    for element in elements:
        lines = re.findall(rf"(?im)^{re.escape(element)}\s+\S+\s+\S+\s+(\S+)\s*$", text)
        if len(lines) != 1:
            raise BenchFault(f"{deck} defines {element} {len(lines)} times, not once")
        found[element] = spice_number(lines[0])
    return found


def bench_elements(text, block_texts):
    """{element: value} of the bench elements that the model shares, from the text of BENCH_DECK,
    after checking that each block deck ({deck: text}) holds the same mid-rail."""
    found = element_values(text, [element for _, element in BENCH_ELEMENTS], BENCH_DECK)
    for bench, deck, block in BENCH_PAIRS:
        value = element_values(block_texts[deck], [block], f"benches/{deck}.sp")[block]
        if value != found[bench]:
            raise BenchFault(f"benches/{deck}.sp: {block} is {value:g}, but {BENCH_DECK} has {bench} {found[bench]:g}")
    return found


def integ2_capacitors(r2, frequency, ratio):
    """C2 and Cz from r2 and the ratio (sum - out)/(in - sum) at frequency. At the summing node
    (in - sum)(1/R2 + j w Cz) = j w C2 (sum - out), so C2 ratio - Cz = -j/(w R2)."""
    omega = 2 * math.pi * frequency
    if not (r2 > 0 and omega > 0 and ratio.imag < 0):
        raise BenchFault(f"no capacitors from R2 = {r2}, {frequency} Hz and ratio {ratio}")
    c2 = -1 / (omega * r2 * ratio.imag)
    return c2, c2 * ratio.real


def supply_rate(quadrature, frequency):
    """Input offset per V/s of the battery's rate of change that gives the quadrature part of the
    battery sensitivity at frequency."""
    if not frequency > 0:
        raise BenchFault(f"no supply rate from a sensitivity taken at {frequency} Hz")
    return quadrature / (2 * math.pi * frequency)


def comparator(vup, vdown):
    """Offset (the thresholds' midpoint) and hysteresis (their distance) of tri - v2."""
    if not vup > vdown:
        raise BenchFault(f"the rising threshold {vup} is not above the falling one {vdown}")
    return (vup + vdown) / 2, vup - vdown


def ota_offset(summing, output, gain):
    """Input offset of an OTA that follows its reference: the summing node's distance from the
    reference plus the output over the gain, since output = gain (reference + offset - summing)."""
    if not gain > 0:
        raise BenchFault(f"no offset from an OTA gain of {gain}")
    return summing + output / gain


def parameters(values, vbat, vlogic, corner, elements):
    """{name: (value, source)} of every model parameter, from the decks' values ({deck: {name: value}}),
    the corner's rails and the shared bench elements."""
    params = {"vbat": (vbat, f"corner {corner}"), "vlogic": (vlogic, f"corner {corner}")}
    for name, element in BENCH_ELEMENTS:
        params[name] = (elements[element], f"{BENCH_DECK} {element}")
    for name, deck, analysis in DIRECT:
        params[name] = (values[deck][name], f"{deck} {analysis}")
    found = values["model_integ2"]
    c2, cz = integ2_capacitors(found["r2"], found["int2_cap_hz"], complex(found["int2_cap_re"], found["int2_cap_im"]))
    params["cz"] = (cz, "model_integ2 .ac near the zero")
    params["c2"] = (c2, "model_integ2 .ac near the zero")
    found = values["model_pwm_stage"]
    _, hyst = comparator(found["comp_vup"], found["comp_vdown"])
    params["comp_hyst"] = (hyst, "model_pwm_stage .dc, the thresholds' distance")
    found = values["model_offsets"]
    for side in ("p", "n"):
        for ota in ("int1", "int2"):
            gain = values[OTAS[ota]][f"{ota}_a0"]
            params[f"{ota}_offset_{side}"] = (ota_offset(found[f"{ota}_sum_{side}"], found[f"{ota}_out_{side}"], gain),
                                              f"model_offsets .op in hold, leg {side.upper()}'s own cell")
        offset, _ = comparator(found[f"comp_vup_{side}"], found[f"comp_vdown_{side}"])
        params[f"comp_offset_{side}"] = (offset, f"model_offsets .dc, leg {side.upper()}'s thresholds' midpoint")
    for ota, deck in OTAS.items():
        found = values[deck]
        params[f"{ota}_a0"] = (found[f"{ota}_a0"], f"{deck} .ac at 10 Hz")
        params[f"{ota}_gbw"] = (found[f"{ota}_gbw"], f"{deck} .ac, gain times frequency at the frame rate")
        params[f"{ota}_iout_max"] = (min(found[f"{ota}_iout_source"], found[f"{ota}_iout_sink"]),
                                     f"{deck} .op, the lesser of source and sink")
        params[f"{ota}_vout_min"] = (found[f"{ota}_vout_min"], f"{deck} .op")
        params[f"{ota}_vout_max"] = (found[f"{ota}_vout_max"], f"{deck} .op")
        params[f"{ota}_ps"] = (found[f"{ota}_ps_re"], f"{deck} .ac at the ripple frequency, part in phase with the battery")
        params[f"{ota}_ps_rate"] = (supply_rate(found[f"{ota}_ps_im"], found[f"{ota}_ps_hz"]),
                                    f"{deck} .ac at the ripple frequency, part in quadrature over 2 pi f")
    for name, (value, _) in params.items():
        if not math.isfinite(value):
            raise BenchFault(f"parameter {name} = {value} is not finite")
    for name in ("rin", "rin_tap", "cf", "rfb", "c1", "r2", "cz", "c2", "rtri", "ctri", "rdc", "ron_p", "ron_n",
                 "int1_a0", "int2_a0", "car_a0", "int1_gbw", "int2_gbw", "car_gbw",
                 "int1_iout_max", "int2_iout_max", "car_iout_max", "comp_hyst"):
        if not params[name][0] > 0:
            raise BenchFault(f"parameter {name} = {params[name][0]} is not positive")
    if not params["rin_tap"][0] < params["rin"][0]:
        raise BenchFault(f"rin_tap = {params['rin_tap'][0]} is not less than rin = {params['rin'][0]}")
    return params


def write_params(params, path):
    lines = [f"{name} {value!r}  # {UNITS[name]}, {source}" for name, (value, source) in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def rejection_error(model_db, ac_loop_db):
    return abs(model_db - ac_loop_db)


def comparison(model, loop, paths):
    """The bench's figures from the model's and ac_loop's: THD, the rejection of the pair and of
    each leg side by side with their errors, the same path by path, and the duties."""
    figures = {"thd_db": model["thd_db"]}
    figures |= {f"h{order}_db": model[f"h{order}_db"] for order in range(2, 11)}
    for name, error in (("psrr_db", "psrr_error_db"), ("psrr_leg_p_db", "psrr_error_leg_p_db"),
                        ("psrr_leg_n_db", "psrr_error_leg_n_db")):
        loop_name = "psrr_10k_db" if name == "psrr_db" else name
        figures[f"model_{name}"] = model[name]
        figures[f"ac_loop_{name}"] = loop[loop_name]
        figures[error] = rejection_error(model[name], loop[loop_name])
    for path in ac_loop.PATHS:
        for leg in ("", "leg_p_", "leg_n_"):
            name = f"psrr_{leg}{path}_db"
            if path in paths:
                figures[f"model_{name}"] = model[name]
            figures[f"ac_loop_{name}"] = loop[name]
    figures |= {
        "model_duty_p": model["psrr_duty_p"],
        "model_duty_n": model["psrr_duty_n"],
        "ac_loop_duty_p": loop["duty_p_avg"],
        "ac_loop_duty_n": loop["duty_n_avg"],
        "thd_duty_step_p": model["thd_duty_step_p"],
        "thd_duty_step_n": model["thd_duty_step_n"],
        "psrr_duty_step_p": model["psrr_duty_step_p"],
        "psrr_duty_step_n": model["psrr_duty_step_n"],
    }
    return figures


def run_block(root, here, header, netlist, name):
    path = here / f"{name}.sp"
    path.write_text(ac_loop.deck(name, header, netlist, {}, ac_loop.deck_body(root, f"{name}.sp")))
    text, code = ac_loop.ngspice(path, here / f"{name}.log")
    if ac_loop.run_state(text, code) != "ok":
        raise BenchFault(f"block deck {name} failed; see {name}.log")
    return ac_loop.read_values(text, BLOCKS[name])


def block_parameters(root, here, header, netlist):
    """Runs the block decks at the bench's corner and writes model.params; returns the decks' values,
    the parameters and the file."""
    values = {name: run_block(root, here, header, netlist, name) for name in BLOCKS}
    blocks = {deck: (root / "benches" / f"{deck}.sp").read_text() for _, deck, _ in BENCH_PAIRS}
    elements = bench_elements((root / BENCH_DECK).read_text(), blocks)
    params = parameters(values, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"]),
                        os.environ["SIGNOFF_CORNER"], elements)
    params_path = here / "model.params"
    write_params(params, params_path)
    return values, params, params_path


def print_parameters(values, params):
    for deck, found in values.items():
        for name, value in found.items():
            if name not in params:
                print(f"{name} = {value:.9g}")
    for name, (value, source) in params.items():
        print(f"param {name} = {value:.9g} {UNITS[name]} from {source}")


def main(part="all"):
    root = Path.cwd()
    here = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    times = {}

    # BLOCK DECKS
    start = time.monotonic()
    values, params, params_path = block_parameters(root, here, header, netlist)
    times["time_blocks_s"] = time.monotonic() - start
    if part == "blocks":
        print_parameters(values, params)
        print(f"time_blocks_s = {times['time_blocks_s']:.1f}")
        return

    # MODEL
    import model_run
    import spectrum
    folder = here / "model"
    try:
        start = time.monotonic()
        popping = model_run.measure(str(params_path), str(folder), modes=("pop",))
        times["time_model_pop_s"] = time.monotonic() - start
        if part == "pop":
            for name, value in popping.items():
                print(f"{name} = {value:.9g}")
            print_parameters(values, params)
            for name, value in times.items():
                print(f"{name} = {value:.1f}")
            return
        start = time.monotonic()
        model = model_run.measure(str(params_path), str(folder), modes=("thd",))
        times["time_model_thd_s"] = time.monotonic() - start
        start = time.monotonic()
        model |= model_run.measure(str(params_path), str(folder), modes=("psrr", "paths"))
        times["time_model_psrr_s"] = time.monotonic() - start
    except (model_run.ModelError, spectrum.SpectrumError) as error:
        raise BenchFault(f"the model failed: {error}") from None

    # AC_LOOP AT THE MODEL'S RIPPLE FREQUENCY
    start = time.monotonic()
    loop_dir = here / "ac_loop"
    loop_dir.mkdir(exist_ok=True)
    loop, elements, attempts = ac_loop.measure(root, loop_dir, header, netlist, psrr_hz=model_run.RIPPLE_HZ)
    times["time_ac_loop_s"] = time.monotonic() - start

    figures = comparison(model, loop, model_run.RIPPLE_PATHS)
    figures |= {f"ac_loop_element_{name}": value for name, value in elements.items()}
    figures["psrr_hz"] = model_run.RIPPLE_HZ
    figures["ac_loop_switching_attempts"] = attempts
    figures |= popping
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    print_parameters(values, params)
    for name, value in times.items():
        print(f"{name} = {value:.1f}")


PARTS = {(): "all", ("--blocks-only",): "blocks", ("--pop",): "pop"}

if __name__ == "__main__":
    try:
        if tuple(sys.argv[1:]) not in PARTS:
            raise BenchFault(f"unknown arguments {' '.join(sys.argv[1:])}; the options are --blocks-only and --pop")
        # --blocks-only: the block decks alone, for the model's sweeps outside CI.
        # --pop: the block decks and the pop runs alone, for the mismatch samples.
        main(PARTS[tuple(sys.argv[1:])])
    except (BenchFault, KeyError, OSError, ValueError, ImportError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
