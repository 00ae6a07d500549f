import math
import shutil
import subprocess
from pathlib import Path

import pytest

from fesmixcells import sizes
from fesmixcells.measure import MeasureError, contributions, noise, read_raw
from fesmixcells.sizing import mixer as sizing
from tests import post_command

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise" / "noise.sp"
POST = ROOT / "benches" / "noise" / "post.py"
CASES = ROOT / "tests" / "cases"
PARAMETERS = ".temp 27\n.param vdd=1.8 f_rf=2.5e9 f_lo=2.25e9 p_lo_dbm=5 r_ref=50 c_if=1e-18\n"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
CORNERS = {corner["name"]: corner for corner in sizing.corners()}


def run(folder, case):
    """The noise bench's own deck with a case in place of the mixer."""
    title, body = BENCH.read_text().split("\n", 1)
    (folder / "noise.sp").write_text(f"{title}\n.include {CASES / case}\n{PARAMETERS}{body}")
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "noise.raw"


def thermal(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance)


def test_lone_resistor_gives_its_thermal_noise(tmp_path):
    figures = noise(run(tmp_path, "noise_resistor.spice"))
    assert figures["vn_nv"] == pytest.approx(thermal(1e3) * 1e9, rel=0.01)
    assert figures["static_gain_db"] == pytest.approx(0, abs=1e-6)


def test_divider_is_referred_through_its_gain(tmp_path):
    # 1 k in series, 3 k across: gain 0.75, output noise of 750 ohm, so 4/3 k at the input
    figures = noise(run(tmp_path, "noise_divider.spice"))
    assert figures["vn_nv"] == pytest.approx(thermal(4e3 / 3) * 1e9, rel=0.01)
    assert figures["static_gain_db"] == pytest.approx(20 * math.log10(0.75), abs=1e-6)


def test_shares_of_the_divider_by_hand(tmp_path):
    # R1's share is R2 / (R1 + R2) and R2's is R1 / (R1 + R2)
    shares, flicker = contributions(read_raw(run(tmp_path, "noise_divider.spice")))
    named = {name.split(".")[-1]: share for name, share in shares.items()}
    assert named == pytest.approx({"r1": 0.75, "r2": 0.25, "riref": 0, "rlocm": 0}, abs=1e-6)
    assert flicker == 0


def test_silent_output_fails():
    with pytest.raises(MeasureError, match="not positive"):
        contributions({"onoise_spectrum": [0.0], "onoise_r1": [0.0]})


def test_missing_generator_fails(tmp_path):
    vectors = read_raw(run(tmp_path, "noise_divider.spice"))
    vectors = {name: value for name, value in vectors.items() if ".r2" not in name}
    with pytest.raises(MeasureError, match="add up to 0.75"):
        contributions(vectors)


def post(folder, **environment):
    return post_command.run(POST, {"SIGNOFF_DIR": str(folder), **environment})


def test_post_prints_both_figures(tmp_path):
    run(tmp_path, "noise_resistor.spice")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(found) == {"vn_nv", "static_gain_db"}
    assert float(found["vn_nv"]) == pytest.approx(thermal(1e3) * 1e9, rel=0.01)


def test_post_without_its_folder_fails(tmp_path):
    assert post(tmp_path, SIGNOFF_DIR=None).returncode == 2
    result = post(tmp_path)
    assert result.returncode == 1 and "cannot read" in result.stderr and not result.stdout


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Flags: real", "Flags: complex"), "only real data"),
    (lambda text: text.replace("Values:", "Valeurs:"), "followed by Values"),
    (lambda text: text.rstrip().rsplit("\n", 1)[0] + "\n", "words of values"),
    (lambda text: text.replace("e-09", "e-0x", 1), "not numbers"),
    (lambda text: text.replace("No. Points: 1", "No. Points: one"), "number of variables"),
    (lambda text: text.replace("onoise_spectrum", "onoise_total"), "no vector 'onoise_spectrum'"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    path = run(tmp_path, "noise_resistor.spice")
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        noise(path)


def test_gain_of_another_drive_fails(tmp_path):
    path = run(tmp_path, "noise_resistor.spice")
    lines = path.read_text().splitlines()
    names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    values = lines.index("Values:") + 1 + names.index("gain")
    lines[values] = f"\t{2 * float(lines[values]):.15e}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="ngspice refers"):
        noise(path)


def test_static_gain_exceeds_the_conversion_gain_by_about_pi_over_2(tmp_path):
    corner = CORNERS["tt"]
    static = sizing.bench("noise", corner, tmp_path / "noise", sizes.read())["static_gain_db"]
    conv = sizing.bench("conv", corner, tmp_path / "conv", sizes.read())["gain_db"]
    assert abs(sizing.switched(static, conv)) <= sizing.SWITCHING_TOLERANCE_DB


def patched(folder, fault):
    """The noise bench's deck with a planted fault, applied to a copy."""
    copy = folder / "copy"
    (copy / "benches" / "noise").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches" / "noise" / "noise.sp")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return (copy / "benches" / "noise" / "noise.sp").read_text()


def test_noise_bench_with_a_balanced_lo_is_refused(tmp_path):
    deck = patched(tmp_path, "noise_lo_balanced")
    with pytest.raises(sizing.SizingError, match="ngspice refers"):
        sizing.bench("noise", CORNERS["tt"], tmp_path / "noise", sizes.read(), deck=deck)


def test_noise_bench_with_a_weak_lo_is_caught(tmp_path):
    deck = patched(tmp_path, "noise_lo_weak")
    static = sizing.bench("noise", CORNERS["tt"], tmp_path / "noise", sizes.read(), deck=deck)["static_gain_db"]
    conv = sizing.bench("conv", CORNERS["tt"], tmp_path / "conv", sizes.read())["gain_db"]
    with pytest.raises(sizing.SizingError, match="does not hold the quad switched"):
        sizing.switched(static, conv)


@pytest.mark.parametrize("excess, refused", [(2.01, True), (1.99, False), (-1.99, False), (-2.01, True)])
def test_switching_check_near_its_tolerance(excess, refused):
    static = 5.0 + sizing.SWITCHING_LOSS_DB + excess
    if refused:
        with pytest.raises(sizing.SizingError, match="does not hold the quad switched"):
            sizing.switched(static, 5.0)
    else:
        assert sizing.switched(static, 5.0) == pytest.approx(excess)


def raw(folder, vectors):
    """A noise bench raw file of the given vectors at each of their points, as ngspice writes it."""
    points = len(next(iter(vectors.values())))
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors, 1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{2.5e8 + point * 1e6:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in vectors.values()]
    (folder / "noise.raw").write_text("\n".join(lines) + "\n")
    return folder / "noise.raw"


@pytest.mark.parametrize("ratio, refused", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_referral_near_its_tolerance(tmp_path, ratio, refused):
    path = raw(tmp_path, {"gain": [0.75], "inoise_spectrum": [4e-9], "onoise_spectrum": [0.75 * 4e-9 * ratio]})
    if refused:
        with pytest.raises(MeasureError, match="ngspice refers"):
            noise(path)
    else:
        assert noise(path)["vn_nv"] == pytest.approx(4 * ratio, rel=1e-9)


@pytest.mark.parametrize("points", [0, 2])
def test_other_than_one_point_fails(tmp_path, points):
    vectors = {"gain": [0.75] * points, "inoise_spectrum": [4e-9] * points, "onoise_spectrum": [3e-9] * points}
    with pytest.raises(MeasureError, match=f"{points} frequency points, one expected"):
        noise(raw(tmp_path, vectors))


@pytest.mark.parametrize("name", ["gain", "inoise_spectrum", "onoise_spectrum"])
@pytest.mark.parametrize("value", [0.0, -3e-9])
def test_noise_or_gain_not_positive_fails(tmp_path, name, value):
    vectors = {"gain": [0.75], "inoise_spectrum": [4e-9], "onoise_spectrum": [3e-9], name: [value]}
    with pytest.raises(MeasureError, match="must be positive"):
        noise(raw(tmp_path, vectors))


def test_missing_gain_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vector 'gain'"):
        noise(raw(tmp_path, {"inoise_spectrum": [4e-9], "onoise_spectrum": [3e-9]}))


def generators(excess):
    """Two generators whose totals add up to 1 + excess of the output noise power, with the first's parts."""
    first = math.sqrt(0.6)
    return {"onoise_spectrum": [1.0], "onoise_r.xdut.r1": [first], "onoise_r.xdut.r1_thermal": [first],
            "onoise_r.xdut.r1_1overf": [0.0], "onoise_r.xdut.r2": [math.sqrt(0.4 + excess)]}


@pytest.mark.parametrize("excess, refused", [(0.9e-3, False), (1.1e-3, True), (-0.9e-3, False), (-1.1e-3, True)])
def test_shares_near_their_tolerance(excess, refused):
    if refused:
        with pytest.raises(MeasureError, match="add up to"):
            contributions(generators(excess))
    else:
        shares, flicker = contributions(generators(excess))
        assert shares == pytest.approx({"onoise_r.xdut.r1": 0.6, "onoise_r.xdut.r2": 0.4 + excess}, rel=1e-12)
        assert flicker == 0


@pytest.mark.parametrize("change, message", [
    (lambda vectors: vectors.pop("onoise_spectrum"), "no output noise"),
    (lambda vectors: vectors.update({"onoise_r.xdut.r2": []}), "onoise_r.xdut.r2 holds no number"),
    (lambda vectors: vectors.update({"onoise_r.xdut.r2": ["loud"]}), "onoise_r.xdut.r2 holds no number"),
    (lambda vectors: vectors.update({"onoise_r.xdut.r2": [math.nan]}), "onoise_r.xdut.r2 is not finite"),
    (lambda vectors: vectors.update({"onoise_r.xdut.r1_1overf": [math.inf]}), "r1_1overf is not finite"),
])
def test_missing_or_garbled_generator_fails(change, message):
    vectors = generators(0.0)
    change(vectors)
    with pytest.raises(MeasureError, match=message):
        contributions(vectors)
