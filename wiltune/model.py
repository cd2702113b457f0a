import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from wiltune import fit, ladder, measure, session
from wiltune.measure import MeasurementError
from wiltune.spicedata import read_ac, read_spectrum, read_tran, read_values, read_wrdata

SOURCE = Path("model/wiltune_ladder.va")
LADDER = Path("design/ladder.spice")
MATCH_HZ = 4e6
NOISE_FIT_BAND = (10e3, 4e6)
TONE_V = 0.075            # per side and tone, 300 mVpp differential
TARGET_IM3_DBC = -40.0
POLYNOMIAL_ORDER = 7
LEVEL_START_V = 0.025     # per side, 100 mVpp
LEVEL_STEP_DB = 1.0
LEVEL_STEPS = 40
LEVEL_BISECTIONS = 8
HOLD_MAX_MV = 2.0
CAP_MARKER = "* the value of every MIM of the ladder at this corner, one echo line each"
LOAD_F = 0.5e-12          # next stage, per side
SOURCE_OHM = 1e3          # per side


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    gm: float
    gm3: float
    gm5: float
    gm7: float
    gx3: float
    gx5: float
    gx7: float
    tau: float
    go: float
    noise_white: float
    noise_flicker: float
    c_in: float
    c_1: float
    c_2: float
    c_3: float
    c_13: float
    g_1: float
    g_2: float
    g_3: float

    def card(self, name="ladder"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} wiltune_ladder {values}"


# PRINTED PARAMETERS, name in the model, printed name, scale

PRINTED = (
    ("gm", "gm_us", 1e6),
    ("gm3", "gm3_ua_per_v3", 1e6),
    ("gm5", "gm5_ua_per_v5", 1e6),
    ("gm7", "gm7_ua_per_v7", 1e6),
    ("gx3", "gx3_ua_per_v3", 1e6),
    ("gx5", "gx5_ua_per_v5", 1e6),
    ("gx7", "gx7_ua_per_v7", 1e6),
    ("tau", "tau_ps", 1e12),
    ("go", "go_us", 1e6),
    ("c_in", "c_in_pf", 1e12),
    ("c_1", "c_1_pf", 1e12),
    ("c_2", "c_2_pf", 1e12),
    ("c_3", "c_3_pf", 1e12),
    ("c_13", "c_13_pf", 1e12),
    ("g_1", "g_1_us", 1e6),
    ("g_2", "g_2_us", 1e6),
    ("g_3", "g_3_us", 1e6),
)


# TRANSISTOR SESSION

def capacitor_lines(parsed):
    lines = []
    for index, (name, _, _) in enumerate(parsed.mims):
        lines.append(f"let cap_{index} = @c.xdut.xladder.{name}.c1[capacitance]")
        redirect = ">" if index == 0 else ">>"
        lines.append(f'echo "{name} = $&cap_{index}" {redirect} ladder_caps.txt')
    return lines


def transistor_session(deck, folder, header, netlist, parsed, root):
    text = session.compose(deck, root, header, netlist)
    if text.count(CAP_MARKER) != 1:
        raise ModelError(f"{deck}: the ladder capacitor marker is missing or repeated")
    text = text.replace(CAP_MARKER, "\n".join([CAP_MARKER] + capacitor_lines(parsed)))
    session.run(text, folder, "transistors")


def fit_parameters(folder, parsed):
    hold = read_values(folder / "hold.txt")
    if "hold_error_mv" not in hold:
        raise ModelError("hold.txt: no hold_error_mv")
    if hold["hold_error_mv"] > HOLD_MAX_MV:
        raise ModelError(f"vctrl moved {hold['hold_error_mv']:.3g} mV when the holds took over")

    mim = read_values(folder / "ladder_caps.txt")
    blocks = read_wrdata(folder / "blocks_ac.txt", min_points=20)
    if blocks.scale_name != "frequency":
        raise ModelError("blocks_ac.txt: not an AC record")
    for name in ("y21", "y11", "y22", "y22_amp"):
        if name not in blocks.vectors or not np.iscomplexobj(blocks.vectors[name]):
            raise ModelError(f"blocks_ac.txt: no complex vector {name}")
    freq, y = blocks.scale, blocks.vectors

    gm, tau = fit.transconductance(freq, y["y21"], MATCH_HZ)
    g_input, c_input = fit.admittance(freq, y["y11"], MATCH_HZ)
    go, c_output = fit.admittance(freq, y["y22"] - y["y22_amp"], MATCH_HZ)
    g_amp, c_amp = fit.admittance(freq, y["y22_amp"], MATCH_HZ)

    one = read_wrdata(folder / "dc_a.txt", min_points=20)
    both = read_wrdata(folder / "dc_s.txt", min_points=20)
    single = fit.odd_polynomial(2 * one.scale, one.vectors["i_a"], POLYNOMIAL_ORDER)
    double = fit.odd_polynomial(2 * both.scale, both.vectors["i_s"], POLYNOMIAL_ORDER)
    cross = [s - 2 * a for a, s in zip(single, double)]

    noise_freq, density = read_spectrum(folder / "cell_noise.txt", "inoise_spectrum", min_points=20)
    white, flicker = fit.white_and_flicker(noise_freq, 2 * density, NOISE_FIT_BAND)

    passive = ladder.capacitances(parsed, mim)
    couplings = {key: value for key, value in passive.items() if key[0] != key[1]}
    if set(couplings) - {("n1", "out")}:
        raise ModelError(f"ladder couples {sorted(couplings)}, the model has n1 to out only")
    count = ladder.loads(parsed)
    expected = {"in": 0, "n1": 2, "n2": 1, "out": 1}
    if {node: count[node]["outputs"] for node in ladder.NODES} != expected:
        raise ModelError(f"cell outputs per node {count}, the model has {expected}")

    def node_c(node):
        load = count[node]
        return (passive.get((node, node), 0.0) + load["outputs"] * c_output
                + load["inputs"] * c_input + load["amplifiers"] * c_amp)

    def node_g(node):
        load = count[node]
        return load["inputs"] * g_input + load["amplifiers"] * g_amp

    # A node's loads can read slightly negative at 4 MHz (gate-drain feedback in
    # the cells); the model's node conductances are held at zero or above.
    return Parameters(
        gm=gm, gm3=single[1], gm5=single[2], gm7=single[3],
        gx3=cross[1], gx5=cross[2], gx7=cross[3], tau=tau, go=go,
        noise_white=white, noise_flicker=flicker,
        c_in=node_c("in"), c_1=node_c("n1"), c_2=node_c("n2"), c_3=node_c("out"),
        c_13=couplings.get(("n1", "out"), 0.0),
        g_1=max(node_g("n1"), 0.0), g_2=max(node_g("n2"), 0.0), g_3=max(node_g("out"), 0.0),
    )


def fitted_limit(folder):
    """Largest tone per side whose two-tone peak stays inside the static sweep."""
    one = read_wrdata(folder / "dc_a.txt", min_points=20)
    return float(np.max(np.abs(2 * one.scale))) / 4


# MODEL DECKS

def compile_model(folder, root):
    osdi = folder / "wiltune_ladder.osdi"
    try:
        result = subprocess.run(["openvaf", str(root / SOURCE), "-o", str(osdi)], capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH")
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return osdi


def model_deck(title, parameters, source, analysis):
    return "\n".join([
        f".title {title}",
        parameters.card(),
        "vcm cm 0 0.9",
        *source,
        "nladder inp inn outp outn cm ladder",
        f"cloadp outp 0 {LOAD_F}",
        f"cloadn outn 0 {LOAD_F}",
        ".control",
        "pre_osdi wiltune_ladder.osdi",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


def model_response(folder, parameters, name="model_ac"):
    source = ["vsigp sigp cm dc 0 ac 0.5", "vsign sign cm dc 0 ac 0.5 180",
              f"rsigp sigp inp {SOURCE_OHM}", f"rsign sign inn {SOURCE_OHM}"]
    analysis = ["ac dec 40 10k 200meg", "let h = v(outp)-v(outn)", f"wrdata {name}.txt h"]
    session.run(model_deck("wiltune model, differential response", parameters, source, analysis),
                folder, name)
    return read_ac(folder / f"{name}.txt", min_points=20)


def model_noise(folder, parameters, name="model_noise"):
    source = ["vsig sigp cm dc 0 ac 1", f"rsigp sigp inp {SOURCE_OHM} noisy=0",
              f"rsign cm inn {SOURCE_OHM} noisy=0"]
    analysis = ["noise v(outp,outn) vsig dec 20 9k 5meg", "setplot noise1",
                f"wrdata {name}.txt inoise_spectrum"]
    session.run(model_deck("wiltune model, input-referred noise", parameters, source, analysis),
                folder, name)
    freq, density = read_spectrum(folder / f"{name}.txt", "inoise_spectrum", min_points=20)
    return freq, density


def two_tone_source(tone_v, tones):
    low, high = tones
    return [
        f"vtone1p sigp t1p dc 0 sin(0 {tone_v:.9g} {low:.9g})",
        f"vtone2p t1p cm dc 0 sin(0 {tone_v:.9g} {high:.9g})",
        f"vtone1n sign t1n dc 0 sin(0 {-tone_v:.9g} {low:.9g})",
        f"vtone2n t1n cm dc 0 sin(0 {-tone_v:.9g} {high:.9g})",
        f"rsigp sigp inp {SOURCE_OHM}",
        f"rsign sign inn {SOURCE_OHM}",
    ]


def model_two_tone(folder, parameters, tone_v, name, tones=measure.TONES, settle=10e-6):
    """IM3 of the model for two tones of tone_v per side, over the last IM3 window."""
    stop = settle + measure.IM3_WINDOW
    analysis = [
        f"tran 2n {stop:.9g} 0 2n",
        "linearize v(outp) v(outn)",
        "let v = v(outp)-v(outn)",
        f"wrdata {name}.txt v",
    ]
    session.run(model_deck("wiltune model, two tones", parameters, two_tone_source(tone_v, tones),
                           analysis), folder, name)
    time, v, _ = read_tran(folder / f"{name}.txt", "v", min_points=1000)
    return measure.two_tone(time, v, tones=tones)


def dynamic_range(folder, parameters, noise_rms, limit_v):
    """Tone rms at the lowest level where IM3 reaches the target, over the input noise rms, in dB.

    Levels start at 100 mVpp. The search stops at limit_v per side, the edge of
    the fitted static transfer; there the range is only bounded below, and the
    result says so."""
    def im3_at(level):
        return model_two_tone(folder, parameters, level, "model_level").im3_dbc

    level, runs, bounded = fit.level_search(im3_at, LEVEL_START_V, limit_v, TARGET_IM3_DBC, LEVEL_STEP_DB,
                                            LEVEL_STEPS, LEVEL_BISECTIONS)
    tone_rms = 2 * level / math.sqrt(2)
    return 20 * math.log10(tone_rms / noise_rms), level, runs, bounded


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wiltune.model")
    parser.add_argument("deck", help="transistor session deck, relative to the project root")
    options = parser.parse_args(argv)

    # signoff starts the command in the project's root, or in the patched copy of a fault run
    root = Path.cwd()
    try:
        folder, header, netlist = session.signoff_paths()
        parsed = ladder.parse(root / LADDER)
        transistor_session(options.deck, folder, header, netlist, parsed, root)
        parameters = fit_parameters(folder, parsed)
        compile_model(folder, root)

        freq, h = read_ac(folder / "ac_dm.txt", min_points=20)
        transistor_edge = measure.f3db(freq, h)
        model_freq, model_h = model_response(folder, parameters)
        model_edge = measure.f3db(model_freq, model_h)

        noise_freq, density = model_noise(folder, parameters)
        noise_rms = measure.input_noise_rms(noise_freq, density)
        im3 = model_two_tone(folder, parameters, TONE_V, "model_im3")
        dr_db, level, runs, bounded = dynamic_range(folder, parameters, noise_rms, fitted_limit(folder))
    except (session.SessionError, ladder.LadderError, fit.FitError, MeasurementError, ModelError,
            OSError, KeyError) as error:
        print(f"wiltune.model: {error}", file=sys.stderr)
        return 1

    figures = [
        ("edge_error_pct", abs(model_edge / transistor_edge - 1) * 100),
        ("transistor_f3db_mhz", transistor_edge / 1e6),
        ("model_f3db_mhz", model_edge / 1e6),
        ("im3_dbc", im3.im3_dbc),
        ("dr_db", dr_db),
        ("tone_at_target_mvpp", 4 * level * 1e3),
        ("level_runs", runs),
        ("dr_lower_bound", int(bounded)),
        ("inoise_uvrms", noise_rms * 1e6),
    ]
    figures += [(printed, getattr(parameters, name) * scale) for name, printed, scale in PRINTED]
    figures += [("noise_white_nv_per_rthz", math.sqrt(parameters.noise_white) * 1e9),
                ("flicker_corner_khz", parameters.noise_flicker / parameters.noise_white / 1e3)]
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
