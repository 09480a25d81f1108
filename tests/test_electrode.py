import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "veriloga" / "isfet_electrode.va"

# CONSTANTS
BOLTZMANN = 1.3806503e-23  # J/K, P_K of constants.vams
CHARGE = 1.602176462e-19  # C, P_Q of constants.vams
LN10 = 2.302  # the model's rounded ln(10)
KELVIN = 273.15

# BENCH VALUES
REFERENCE = 0.9  # V
GAMMA = 0.25  # V
C_DL = 0.2  # F/m2
BETA_INT = 3.0e17  # 1/m2
PH_LOW = 4.0
PH_HIGH = 10.0
PH_STEP = 0.5
SWEEP_POINTS = 13

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")


def hand_alpha(temperature_k, c_dl, beta_int):
    return 1.0 / (LN10 * BOLTZMANN * temperature_k * c_dl / (CHARGE**2 * beta_int) + 1.0)


def hand_slope(temperature_k, alpha):
    return LN10 * BOLTZMANN * temperature_k / CHARGE * alpha


def read_values(text, names):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(field)
        except ValueError as error:
            raise ValueError(f"{name} is not a number: {field!r}") from error
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {field!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no value for {', '.join(missing)}")
    return found


@pytest.fixture(scope="session")
def osdi_path(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    target = tmp_path_factory.mktemp("osdi") / "isfet_electrode.osdi"
    result = subprocess.run(
        [openvaf, str(MODEL_SOURCE), "-o", str(target)],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert target.is_file(), "openvaf wrote no OSDI file"
    return target


def run_deck(osdi_path, folder, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path}\n")
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(
        [ngspice, "-b", "deck.cir"],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    return result.returncode, result.stdout + result.stderr


def electrode_deck(title, temperature_c, card, extra="", measures=""):
    return f"""{title}
.temp {temperature_c}
Vref ref 0 {REFERENCE}
Vph ph 0 7
Nel ref sense ph isfet_electrode
.model isfet_electrode isfet_electrode {card}
{extra}
.control
set numdgt=15
dc Vph {PH_LOW} {PH_HIGH} {PH_STEP}
let npoints = length(v(sense))
let sense_low = v(sense)[0]
let sense_high = v(sense)[{SWEEP_POINTS - 1}]
let slope_mv = 1000 * (sense_low - sense_high) / ({PH_HIGH} - {PH_LOW})
let iph = vecmax(abs(i(vph)))
{measures}
.endc
.end
"""


# PARSER
def test_parser_reads_values():
    text = "Doing analysis\nslope_mv = 5.950000000000000e+01\niph = 0.000000000000000e+00\n"
    assert read_values(text, ["slope_mv", "iph"]) == {"slope_mv": 59.5, "iph": 0.0}


@pytest.mark.parametrize("text", [
    "iph = 0.0\n",
    "slope_mv = 5.95e+01abc\niph = 0.0\n",
    "slope_mv = nan\niph = 0.0\n",
    "slope_mv =\niph = 0.0\n",
    "slope_mv = 59.5\nslope_mv = 59.6\niph = 0.0\n",
], ids=["missing", "garbled", "nan", "empty", "twice"])
def test_parser_refuses_bad_output(text):
    with pytest.raises(ValueError):
        read_values(text, ["slope_mv", "iph"])


# NERNST SLOPE
def test_slope_at_unit_alpha(osdi_path, tmp_path):
    deck = electrode_deck(
        "isfet electrode slope at unit alpha", 26.85, "c_dl=0",
        measures="print npoints slope_mv iph",
    )
    code, output = run_deck(osdi_path, tmp_path, deck)
    assert code == 0, output
    values = read_values(output, ["npoints", "slope_mv", "iph"])
    hand_mv = 1000 * hand_slope(300.0, 1.0)
    print(f"slope {values['slope_mv']:.6f} mV/pH, hand value {hand_mv:.6f} mV/pH")

    assert values["npoints"] == SWEEP_POINTS
    assert abs(values["slope_mv"] - hand_mv) < 0.05
    assert abs(values["slope_mv"] - 59.5) < 0.05
    assert values["iph"] == 0.0


# B-SOURCE COPY
@pytest.mark.parametrize("temperature_c", [-20, 27, 85])
def test_matches_bsource_copy(osdi_path, tmp_path, temperature_c):
    temperature_k = temperature_c + KELVIN
    alpha = hand_alpha(temperature_k, C_DL, BETA_INT)
    print(f"alpha at {temperature_c} C: {alpha:.6f}")
    assert 0.7 < alpha < 0.95

    # Constants go in as literals so the copy shares no code with the model.
    thermal = f"({BOLTZMANN!r}*(temper+{KELVIN!r}))"
    copy_alpha = f"1/({LN10!r}*{thermal}*{C_DL!r}/({CHARGE!r}*{CHARGE!r}*{BETA_INT!r}) + 1)"
    copy = f"Bcopy copy 0 V = V(ref) - ({GAMMA!r} + {LN10!r}*{thermal}/{CHARGE!r}*{copy_alpha}*V(ph))"
    deck = electrode_deck(
        "isfet electrode against b-source copy", temperature_c,
        f"gamma={GAMMA!r} c_dl={C_DL!r} beta_int={BETA_INT!r}",
        extra=copy,
        measures="let worst = vecmax(abs(v(sense) - v(copy)))\n"
                 "print npoints sense_low sense_high worst",
    )
    code, output = run_deck(osdi_path, tmp_path, deck)
    assert code == 0, output
    values = read_values(output, ["npoints", "sense_low", "sense_high", "worst"])
    slope = hand_slope(temperature_k, alpha)
    print(f"worst difference {values['worst']:.3e} V")

    assert values["npoints"] == SWEEP_POINTS
    assert values["worst"] < 1e-6
    assert abs(values["sense_low"] - (REFERENCE - GAMMA - slope * PH_LOW)) < 1e-6
    assert abs(values["sense_high"] - (REFERENCE - GAMMA - slope * PH_HIGH)) < 1e-6


# PARAMETER LIMITS
@pytest.mark.parametrize("card, name", [
    ("c_dl=0.2 beta_int=-1e18", "beta_int"),
    ("c_dl=0.2 beta_int=0", "beta_int"),
    ("c_dl=-1e-6", "c_dl"),
], ids=["negative_beta_int", "zero_beta_int", "negative_c_dl"])
def test_out_of_range_card_is_refused(osdi_path, tmp_path, card, name):
    deck = electrode_deck("isfet electrode bad card", 27, card, measures="print slope_mv")
    code, output = run_deck(osdi_path, tmp_path, deck)

    assert code != 0, output
    assert f"Parameter {name} is out of bounds!" in output, output
    with pytest.raises(ValueError):
        read_values(output, ["slope_mv"])


def test_card_at_limits_is_accepted(osdi_path, tmp_path):
    deck = electrode_deck(
        "isfet electrode card at limits", 27, "c_dl=0 beta_int=1e-3",
        measures="print slope_mv",
    )
    code, output = run_deck(osdi_path, tmp_path, deck)
    assert code == 0, output
    values = read_values(output, ["slope_mv"])
    assert abs(values["slope_mv"] - 1000 * hand_slope(27 + KELVIN, 1.0)) < 1e-6
