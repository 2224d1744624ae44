import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ctle.sp"
FIGURE = re.compile(r"^(peak_frequency_mhz|peak_boost_db) = (\S+)$", re.M)
HEADING = re.compile(r"^\* [A-Z0-9 ]+$", re.M)


def peak_section():
    text = BENCH.read_text()
    start = text.index("* LARGEST GAIN AT CODE 7\n")
    end = HEADING.search(text, start + 1)
    assert end is not None, "the peak section of the ctle bench has no section after it"
    return text[start:end.start()]


def run(tmp_path, network):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "peak.sp"
    deck.write_text("peak section of the ctle bench\n"
                    "vin in 0 dc 0 ac 1\n"
                    f"{network}\n"
                    "vreference outn 0 0\n"
                    ".control\n"
                    f"{peak_section()}\n"
                    ".endc\n"
                    ".end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# SERIES RESONANCE
# Across R the gain peaks at 1/(2 pi sqrt(LC)) with unit gain, whatever R is.
@pytest.mark.parametrize("resonance", [0.8e9, 2.2e9])
def test_resonance_is_found(tmp_path, resonance):
    inductance = 10e-9
    capacitance = 1 / ((2 * math.pi * resonance) ** 2 * inductance)
    network = f"l1 in mid {inductance}\nc1 mid outp {capacitance}\nr1 outp 0 50"
    result, figures = run(tmp_path, network)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["peak_frequency_mhz"] == pytest.approx(resonance / 1e6, rel=0.006)

    # the boost is over the first point, where the series capacitor passes almost nothing
    first = 2 * math.pi * 100e3 * capacitance * 50
    assert figures["peak_boost_db"] == pytest.approx(-20 * math.log10(first), abs=0.05)


def test_rising_response_peaks_at_the_sweep_end(tmp_path):
    result, figures = run(tmp_path, "c1 in outp 1p\nr1 outp 0 50")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["peak_frequency_mhz"] == pytest.approx(5000, rel=1e-6)


def test_missing_output_fails(tmp_path):
    result, figures = run(tmp_path, "r1 in other 50\nr2 other 0 50")
    assert result.returncode != 0
    assert not figures
