import numpy as np
import pytest

from model import budget
from model.budget import BudgetError, margins, q_factor, supply_cost_ui, union_margins

UI = 625.0
DELAY = 1100.0  # first bit boundary of the synthetic eye
JITTER = q_factor() * budget.RANDOM_JITTER_PS
SKEW = 25.0 + 15.0 + 5.0  # DQ skew, slicer aperture and setup spread, half the receiver's DCD


def random_bits(count=96, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def trapezoid_eye(bits, rise_ps, fall_ps, amplitude_mv, grid_ps=5.0):
    """Levels of +-AMPLITUDE with straight ramps centred on each bit boundary."""
    t = np.arange(0.0, (bits.size + 4) * UI, grid_ps)
    y = np.full(t.size, -amplitude_mv)
    previous = 0
    for index, bit in enumerate(bits):
        boundary = DELAY + index * UI
        if bit != previous:
            width = rise_ps if bit else fall_ps
            ramp = np.clip((t - boundary + width / 2) / width, 0.0, 1.0)
            y += (2 * amplitude_mv if bit else -2 * amplitude_mv) * ramp
        previous = bit
    return t, y


def vref_table(step_v=0.0117, wide_step_v=0.015):
    volts = 0.9 + step_v * np.arange(64)
    volts[31:] += wide_step_v - step_v
    return np.column_stack([np.arange(64), volts])


def make_values(**changes):
    values = {key: 0.0 for key in budget.VALUE_KEYS}
    values.update(vdd=1.71, vddq=1.71, ui_ps=UI, slicer_offset_mv=5.0, slicer_offset_3sigma_mv=18.0,
                  ctle_vref_gain=-0.8, strobe_supply_ps_per_mv_code0=2.0, strobe_supply_ps_per_mv_code255=5.0)
    values.update(changes)
    return values


SHIFT = 18.0 + 0.5 * 15.0 * 0.8  # 3-sigma offset and half the widest Vref step at ctle_diff
CENTRE = (DELAY + UI / 2) % UI  # eye centre after a bit reference time


def expected_losses(rise, fall, amplitude, offset=5.0, shift=SHIFT):
    """Eye lost at each edge by the worse threshold, from the ramp crossings."""
    high, low = offset + shift, offset - shift
    left = max(rise * high, -fall * high, rise * low, -fall * low) / (2 * amplitude)
    right = max(fall * high, -rise * high, fall * low, -rise * low) / (2 * amplitude)
    return left, right


def run(rise=200.0, fall=100.0, amplitude=100.0, shifts=(0.0, 0.0), **changes):
    bits = random_bits()
    t, y = trapezoid_eye(bits, rise, fall, amplitude)
    phases = [CENTRE + shifts[0], CENTRE + UI + shifts[1]]
    return margins(t, y, bits, phases, make_values(**changes), vref_table())


# KNOWN ANSWERS

def test_centred_eye_margins():
    result = run()
    left_loss, right_loss = expected_losses(200.0, 100.0, 100.0)
    assert result.threshold_shift_mv == pytest.approx(SHIFT)
    assert result.vref_error_mv == pytest.approx(6.0)
    for slicer in result.slicers:
        assert slicer.left_ps == pytest.approx(UI / 2 - left_loss, abs=0.5)
        assert slicer.right_ps == pytest.approx(UI / 2 - right_loss, abs=0.5)
    assert result.margin_left_ui == pytest.approx((UI / 2 - left_loss - SKEW - JITTER) / UI, abs=0.001)
    assert result.margin_right_ui == pytest.approx((UI / 2 - right_loss - SKEW - JITTER) / UI, abs=0.001)
    assert q_factor() == pytest.approx(7.03, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(200.0, 100.0), (100.0, 200.0)])
def test_threshold_shift_both_ways(rise, fall):
    result = run(rise=rise, fall=fall)
    left_loss, right_loss = expected_losses(rise, fall, 100.0)
    assert left_loss != pytest.approx(right_loss, abs=5)
    assert result.slicers[0].left_ps == pytest.approx(UI / 2 - left_loss, abs=0.5)
    assert result.slicers[0].right_ps == pytest.approx(UI / 2 - right_loss, abs=0.5)


def test_nominal_threshold_is_the_slicer_offset():
    result = run(slicer_offset_mv=-5.0)
    left_loss, right_loss = expected_losses(200.0, 100.0, 100.0, offset=-5.0)
    assert result.threshold_mv == -5.0
    assert result.slicers[0].left_ps == pytest.approx(UI / 2 - left_loss, abs=0.5)
    assert result.slicers[0].right_ps == pytest.approx(UI / 2 - right_loss, abs=0.5)


@pytest.mark.parametrize("shifts", [(60.0, -40.0), (-40.0, 60.0)])
def test_worse_slicer_each_side(shifts):
    result = run(rise=100.0, fall=100.0, shifts=shifts)
    loss = expected_losses(100.0, 100.0, 100.0)[0]
    early = next(slicer for slicer in result.slicers if slicer.phase_ps % UI == pytest.approx(CENTRE - 40))
    late = next(slicer for slicer in result.slicers if slicer.phase_ps % UI == pytest.approx(CENTRE + 60))
    assert early.left_ps == pytest.approx(UI / 2 - 40 - loss, abs=0.5)
    assert late.right_ps == pytest.approx(UI / 2 - 60 - loss, abs=0.5)
    assert result.margin_left_ui == pytest.approx(early.margin_left_ui)
    assert result.margin_right_ui == pytest.approx(late.margin_right_ui)
    assert result.margin_left_ui > result.margin_right_ui


def test_decided_bit_and_latency():
    result = run()
    assert [slicer.latency_ui for slicer in result.slicers] == [int((DELAY + UI / 2) // UI)] * 2


def test_closed_eye_gives_negative_margins():
    result = run(amplitude=15.0)
    for slicer in result.slicers:
        assert slicer.left_ps == 0.0 and slicer.right_ps == 0.0
    assert result.margin_left_ui == pytest.approx(-(SKEW + JITTER) / UI)
    assert result.margin_right_ui < 0


def test_aperture_and_receiver_duty_come_off_both_sides():
    result = run()
    assert result.aperture_ui == pytest.approx(0.024)
    assert result.receiver_duty_ui == pytest.approx(0.008)
    for slicer in result.slicers:
        assert slicer.margin_left_ui == pytest.approx((slicer.left_ps - 25.0 - JITTER) / UI - 0.032)
        assert slicer.margin_right_ui == pytest.approx((slicer.right_ps - 25.0 - JITTER) / UI - 0.032)
    assert budget.margin_ui(300.0, UI) == pytest.approx(0.36298, abs=1e-5)


def test_bathtub_meets_margins():
    result = run(shifts=(30.0, 30.0))
    slicer = result.slicers[0]
    phase, ber = slicer.bathtub_phase_ps, slicer.bathtub_ber
    assert np.interp(slicer.phase_ps, phase, ber) < budget.BER_TARGET
    assert ber.max() == 0.5
    left = phase < slicer.phase_ps
    crossing = np.interp(np.log(budget.BER_TARGET), np.log(ber[left])[::-1], phase[left][::-1])
    assert slicer.phase_ps - crossing == pytest.approx(slicer.margin_left_ui * UI, abs=0.5)
    right = phase > slicer.phase_ps
    crossing = np.interp(np.log(budget.BER_TARGET), np.log(ber[right]), phase[right])
    assert crossing - slicer.phase_ps == pytest.approx(slicer.margin_right_ui * UI, abs=0.5)


# SEVERAL RECORDS
# Two records of one stream, each deciding its own half of the slots, with every edge of the second
# LATE_PS later.

LATE_PS = 50.0


def split_records(bits, late_first):
    t, y = trapezoid_eye(bits, 100.0, 100.0, 100.0)
    half = bits.size // 2
    early = (t, y, np.arange(0, half))
    late = (t + LATE_PS, y, np.arange(half, bits.size))
    return [late, early] if late_first else [early, late]


@pytest.mark.parametrize("late_first", [False, True])
def test_union_takes_each_record_on_its_worse_side(late_first):
    bits = random_bits()
    phases = [CENTRE + 10.0, CENTRE + UI + 10.0]
    result = union_margins(split_records(bits, late_first), bits, phases, make_values(), vref_table())
    loss = expected_losses(100.0, 100.0, 100.0)[0]
    for slicer in result.slicers:
        assert slicer.left_ps == pytest.approx(UI / 2 + 10.0 - LATE_PS - loss, abs=0.5)
        assert slicer.right_ps == pytest.approx(UI / 2 - 10.0 - loss, abs=0.5)
    assert [slicer.decided for slicer in result.slicers] == [bits.size // 2] * 2
    assert result.margin_left_ui == pytest.approx((UI / 2 + 10.0 - LATE_PS - loss - SKEW - JITTER) / UI, abs=0.001)


def test_union_of_one_record_is_the_plain_margins():
    bits = random_bits()
    t, y = trapezoid_eye(bits, 200.0, 100.0, 100.0)
    phases = [CENTRE + 20.0, CENTRE + UI - 30.0]
    plain = margins(t, y, bits, phases, make_values(), vref_table())
    union = union_margins([(t, y, np.arange(bits.size))], bits, phases, make_values(), vref_table())
    assert (plain.margin_left_ui, plain.margin_right_ui) == (union.margin_left_ui, union.margin_right_ui)


def test_union_leaves_out_slots_of_no_record():
    bits = random_bits()
    t, y = trapezoid_eye(bits, 100.0, 100.0, 100.0)
    spoiled = y.copy()
    spoiled[(t > DELAY + 60 * UI) & (t < DELAY + 70 * UI)] = 0.0
    phases = [CENTRE, CENTRE + UI]
    kept = np.r_[np.arange(0, 55), np.arange(75, bits.size)]
    clean = union_margins([(t, y, kept)], bits, phases, make_values(), vref_table())
    result = union_margins([(t, spoiled, kept)], bits, phases, make_values(), vref_table())
    assert result.margin_left_ui == pytest.approx(clean.margin_left_ui, abs=1e-9)
    assert margins(t, spoiled, bits, phases, make_values(), vref_table()).margin_left_ui < 0


@pytest.mark.parametrize("slots", [np.arange(0, 200), np.arange(-1, 10), np.arange(10) + 0.5, np.array([], int)])
def test_union_bad_slots(slots):
    bits = random_bits()
    t, y = trapezoid_eye(bits, 100.0, 100.0, 100.0)
    with pytest.raises(BudgetError):
        union_margins([(t, y, slots)], bits, [CENTRE], make_values(), vref_table())


def test_union_needs_records():
    with pytest.raises(BudgetError):
        union_margins([], random_bits(), [CENTRE], make_values(), vref_table())


# SUPPLY COST

@pytest.mark.parametrize("code, ps_per_mv", [(0, 2.0), (255, 5.0), (51, 2.6)])
def test_supply_cost(code, ps_per_mv):
    assert supply_cost_ui(make_values(), code) == pytest.approx(ps_per_mv * 17.1 / UI)


@pytest.mark.parametrize("code", [-1, 256, 3.0, True])
def test_supply_cost_bad_code(code):
    with pytest.raises(BudgetError):
        supply_cost_ui(make_values(), code)


# BAD INPUTS

def bad_inputs():
    bits = random_bits()
    t, y = trapezoid_eye(bits, 100.0, 100.0, 100.0)
    phases = [CENTRE, CENTRE + UI]
    good = dict(eye_t_ps=t, eye_y_mv=y, bits=bits, sample_phases_ps=phases, values=make_values(),
                vref_table=vref_table())
    nan_y = y.copy()
    nan_y[40] = np.nan
    no_gain = make_values()
    del no_gain["ctle_vref_gain"]
    flat_ladder = vref_table()
    flat_ladder[10, 1] = flat_ladder[9, 1]
    return [
        dict(good, eye_t_ps=[]),
        dict(good, eye_y_mv=y[:-1]),
        dict(good, eye_y_mv=nan_y),
        dict(good, eye_t_ps=t[::-1]),
        dict(good, bits=np.zeros(bits.size)),
        dict(good, bits=np.ones(bits.size)),
        dict(good, bits=bits * 2),
        dict(good, sample_phases_ps=[CENTRE, 2 * UI]),
        dict(good, sample_phases_ps=[-1.0]),
        dict(good, sample_phases_ps=[np.inf]),
        dict(good, sample_phases_ps=[]),
        dict(good, values=no_gain),
        dict(good, values=make_values(slicer_offset_mv=np.nan)),
        dict(good, values=make_values(ui_ps=0.0)),
        dict(good, vref_table=vref_table()[:63]),
        dict(good, vref_table=flat_ladder),
        dict(good, eye_t_ps=t[:200], eye_y_mv=y[:200]),
    ]


@pytest.mark.parametrize("arguments", bad_inputs())
def test_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        margins(**arguments)


# FILES

def write_values(path, values, corner="ss"):
    path.write_text(f"# burlap-strobe values {corner}\n" + "".join(f"{key} {value}\n" for key, value in values.items()))


def test_read_values(tmp_path):
    write_values(tmp_path / "values.txt", make_values())
    assert budget.read_values(tmp_path / "values.txt") == make_values()


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "line 1"),
    ("# burlap-strobe vref ss\nvdd 1.8\n", "line 1"),
    ("# burlap-strobe values ss\nvdd 1.8\n", "missing"),
    ("# burlap-strobe values ss\nvdd 1.8\nvdd 1.8\n", "line 3"),
    ("# burlap-strobe values ss\nvdd x\n", "line 2"),
    ("# burlap-strobe values ss\nwidth 3\n", "line 2"),
])
def test_read_values_bad(tmp_path, text, message):
    path = tmp_path / "values.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BudgetError, match=message):
        budget.read_values(path)


@pytest.mark.parametrize("rows, header, message", [
    (63, "# burlap-strobe vref ss", "63 rows"),
    (64, "# burlap-strobe delay ss", "line 1"),
    (65, "# burlap-strobe vref ss", "65 rows"),
])
def test_read_vref_table_bad(tmp_path, rows, header, message):
    path = tmp_path / "vref.txt"
    path.write_text(header + "\n" + "".join(f"{code} {0.9 + 0.01 * code}\n" for code in range(rows)))
    with pytest.raises(BudgetError, match=message):
        budget.read_rows(path, 2, block="vref", rows=64)


def test_read_rows_garbled(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("0 1\n5 2\n10 nan\n")
    with pytest.raises(BudgetError, match="line 3"):
        budget.read_rows(path, 2)


def test_read_printout(tmp_path):
    path = tmp_path / "eye_tb.log"
    path.write_text("VCD info\nsample_even_ps = 160.5\nsample_odd_ps = 790\n")
    assert budget.read_printout(path, ["sample_odd_ps"]) == {"sample_odd_ps": 790.0}
    with pytest.raises(BudgetError, match="delay_code"):
        budget.read_printout(path, ["sample_even_ps", "delay_code"])
