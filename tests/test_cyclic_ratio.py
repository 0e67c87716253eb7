"""Cyclic doubling-ratio bench: header, word pick, ratio reading and deck."""

import fcntl
import re
from pathlib import Path

import pytest

from hybrid_adc import cyclic_ratio, readout, trim

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header(mos, res, cap, hbt, dio, temp, vdd, seed=7):
    return "\n".join([
        f"* corner sample {seed}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed} reltol=1e-3 chgtol=1e-15",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def sections(text):
    return re.findall(r"(?m)^\.lib \S+ (\S+)$", text)


# Header at typical

def test_slow_cold_header_moves_to_typical():
    text = header("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss", -40, 1.08)
    typical = cyclic_ratio.typical_header(text)
    assert sections(typical) == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                                 "hbt_typ_mismatch", "dio_tt"]
    assert re.search(r"(?m)^\.temp 27$", typical)
    assert re.search(r"(?m)^\.param vdd=1\.2$", typical)
    assert ".option seed=7 reltol=1e-3 chgtol=1e-15" in typical


def test_fast_hot_header_moves_to_typical():
    text = header("mos_ff_mismatch", "res_bcs", "cap_bcs_mismatch", "hbt_bcs", "dio_ff", 105, 1.32, seed=23)
    typical = cyclic_ratio.typical_header(text)
    assert sections(typical) == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ", "cap_typ_mismatch", "hbt_typ", "dio_tt"]
    assert "105" not in typical and "1.32" not in typical
    assert ".option seed=23 " in typical


def test_typical_header_is_left_as_it_is():
    text = header("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt", 27, 1.2)
    assert cyclic_ratio.typical_header(text) == text


def test_header_without_models_fails():
    text = "* no models\n.option seed=3\n.temp 105\n.param vdd=1.32\n"
    with pytest.raises(readout.ReadError, match="no model section"):
        cyclic_ratio.typical_header(text)


def test_header_without_temperature_fails():
    text = header("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", -40, 1.08).replace(".temp -40\n", "")
    with pytest.raises(readout.ReadError, match="temperature"):
        cyclic_ratio.typical_header(text)


# Word pick at typical

def binary(offset, weights=(0.002, 0.004, 0.008, 0.016, 0.032)):
    """Ratio of each word of a binary trim: offset at word 0 plus the weights of its bits."""
    return lambda word: offset + sum(weight for bit, weight in enumerate(weights) if word >> bit & 1)


def counted(ratio_of):
    calls = []

    def measured(word):
        calls.append(word)
        return ratio_of(word)
    return measured, calls


def test_typical_pick_measures_each_visited_word_once():
    # R(19) = 1.9998, 0.01 % below 2, and R(20) = 2.0018
    measured, calls = counted(binary(1.9618))
    print("picking the word of a sample 0.3 % low at mid-code")
    word, ratios = cyclic_ratio.typical_pick(measured)
    assert word == 19
    assert calls[0] == 16 and 19 in calls
    assert len(calls) == len(set(calls)) <= cyclic_ratio.WORDS
    assert ratios == {tried: pytest.approx(binary(1.9618)(tried)) for tried in calls}


def test_typical_pick_with_a_long_bit_follows_the_measured_ratios():
    # bit 4 3 % long, as a mismatch draw could leave it: R(15) = 1.99826 and R(16) = 2.00126
    ratio_of = binary(1.9683, (0.002, 0.004, 0.008, 0.016, 0.03296))
    measured, calls = counted(ratio_of)
    word, _ = cyclic_ratio.typical_pick(measured)
    assert word == min(calls, key=lambda tried: abs(ratio_of(tried) - 2))
    assert word == 16


def test_typical_pick_of_mid_code_stays_there():
    # R(16) = 2.0002 and the trim step is 0.1 %
    measured, calls = counted(binary(1.9682))
    print("picking the word of a sample 0.01 % high at mid-code")
    word, _ = cyclic_ratio.typical_pick(measured)
    assert word == 16
    assert calls[0] == 16 and len(calls) <= 2


def test_typical_pick_beyond_the_range_fails():
    print("picking the word of a sample 2 % low at word 31")
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        cyclic_ratio.typical_pick(binary(1.898))


# Ratio reading

def printed(ratio=2.0008, offset_a=0.003, offset_b=0.005, high=1.2, dh=0.0, dl=None, common=0.6):
    """Values of one block whose doubling takes Va to ratio * Va + offset_b, for both signs."""
    va = {"pos": -0.040 + offset_a, "neg": 0.040 + offset_a}
    lines = []
    for sign in ("pos", "neg"):
        lines += [f"va_{sign} = {va[sign]:.9e}", f"vb_{sign} = {ratio * va[sign] + offset_b:.9e}",
                  f"common_a_{sign} = {common}", f"common_b_{sign} = {common}",
                  f"dh_{sign} = {dh}", f"dl_{sign} = {high if dl is None else dl}"]
    return readout.values("\n".join(lines) + "\n")


def test_ratio_known_answer_cancels_offsets():
    assert cyclic_ratio.ratio(printed(), 1.2) == pytest.approx(2.0008, abs=1e-7)
    assert cyclic_ratio.ratio(printed(1.9975, offset_a=-0.002, offset_b=-0.004), 1.2) == pytest.approx(1.9975, abs=1e-7)


def test_ratio_catches_a_factor_of_two_and_a_swapped_sign():
    for wrong in (1.0, 4.0, -2.0):
        with pytest.raises(readout.ReadError, match="far outside"):
            cyclic_ratio.ratio(printed(wrong), 1.2)


def test_ratio_without_an_integrated_step_fails():
    found = printed()
    found["va_pos"] = [0.001]
    found["va_neg"] = [0.002]
    with pytest.raises(readout.ReadError, match="never reached Cf"):
        cyclic_ratio.ratio(found, 1.2)


def test_ratio_fails_on_a_digit_other_than_zero():
    with pytest.raises(readout.ReadError, match="digit other than 0"):
        cyclic_ratio.ratio(printed(dh=1.2), 1.2)
    with pytest.raises(readout.ReadError, match="digit other than 0"):
        cyclic_ratio.ratio(printed(dl=0.0), 1.2)
    with pytest.raises(readout.ReadError, match="neither 0 nor 1"):
        cyclic_ratio.ratio(printed(dh=0.55), 1.2)


def test_ratio_fails_on_an_unsettled_common_mode():
    with pytest.raises(readout.ReadError, match="common mode"):
        cyclic_ratio.ratio(printed(common=0.54), 1.2)


def test_ratio_with_a_missing_value_fails():
    found = printed()
    del found["vb_neg"]
    with pytest.raises(readout.ReadError, match="vb_neg"):
        cyclic_ratio.ratio(found, 1.2)


# Deck

CORE = Path(__file__).resolve().parents[1] / "circuits/adc_core.spice"


def sources(text):
    """{source name: [(time, level)]} of the deck's PWL sources."""
    return {match[1]: list(zip(*[iter(float(value) for value in match[2].split())] * 2))
            for match in re.finditer(r"(?m)^(v\w+) \S+ 0 pwl\(([^)]*)\)", text)}


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def test_deck_sources_step_forward_in_time():
    text, stop = cyclic_ratio.deck("header.spice", "cells.spice", CORE, 1.2, cyclic_ratio.WORDS)
    found = sources(text)
    assert {f"ven{name}" for name in ("rstf", "integ", "xcf", "dbl", "ref", "tern", "rf", "tie")} | {"vinp", "vinn"} <= set(found)
    for name, points in found.items():
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])), name
    assert stop == cyclic_ratio.pause_time(cyclic_ratio.WORDS)


def test_deck_reads_each_block_between_its_pauses():
    for index in range(cyclic_ratio.WORDS):
        reads = [float(value) for value in re.findall(r"at=(\S+)", "\n".join(cyclic_ratio.measure_lines(index)))]
        assert len(reads) == 12
        assert cyclic_ratio.pause_time(index) < min(reads) < max(reads) < cyclic_ratio.pause_time(index + 1)


def test_enables_and_input_at_each_read_and_pause():
    text, _ = cyclic_ratio.deck("header.spice", "cells.spice", CORE, 1.2, 3)
    found = sources(text)
    high = {"rstf", "integ", "xcf", "dbl", "ref", "tern", "rf", "tie", "swap", "ff"}

    def enables_at(time):
        return {name for name in high if level_at(found[f"ven{name}"], time) > 0.6}
    for index in range(3):
        # Cf sits in reset while the word changes
        assert enables_at(cyclic_ratio.pause_time(index)) == {"rstf", "rf"}
        for sign_name, sign in cyclic_ratio.SIGNS:
            sample = cyclic_ratio.clock_end(index, sign_name, "sample")
            double = cyclic_ratio.clock_end(index, sign_name, "double")
            assert double == pytest.approx(sample + cyclic_ratio.CLOCK)
            assert enables_at(sample - cyclic_ratio.READ_BEFORE) == {"integ", "xcf"}
            assert enables_at(double - cyclic_ratio.READ_BEFORE) == {"xcf", "dbl", "ref", "tern", "rf"}
            assert enables_at(sample - 1.5 * cyclic_ratio.CLOCK) == {"rstf", "rf"}
            # the input is sampled in the first half of the sampling clock
            sample -= 0.5 * cyclic_ratio.CLOCK
            difference = level_at(found["vinp"], sample) - level_at(found["vinn"], sample)
            assert difference == pytest.approx(sign * cyclic_ratio.VIN)


def test_settling_counts_the_blocks_before_the_ratio_holds():
    # the ratios of the ss_cold run without mismatch, block by block
    values = iter([1.997923, 1.998811, 1.999101, 1.999190, 1.999207, 1.5])
    lines = []
    assert cyclic_ratio.settling_blocks(lambda: next(values), lines.append) == 3
    assert len(lines) == 5
    values = iter([1.998515, 1.998508, 1.5])
    assert cyclic_ratio.settling_blocks(lambda: next(values), print) == 0


def test_settling_of_a_drifting_core_fails():
    values = iter(1.99 + 0.001 * step for step in range(20))
    with pytest.raises(readout.ReadError, match="never settled"):
        cyclic_ratio.settling_blocks(lambda: next(values), print)


def test_nominal_header_drops_mismatch_and_seed():
    text = header("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs", "dio_ss", -40, 1.08, seed=9)
    nominal = cyclic_ratio.nominal_header(text)
    assert sections(nominal) == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert "seed" not in nominal and ".option reltol=1e-3 chgtol=1e-15" in nominal
    other = header("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs", "dio_ss", -40, 1.08, seed=23)
    # the run key leaves out the title line
    assert cyclic_ratio.nominal_header(other).split("\n", 1)[1] == nominal.split("\n", 1)[1]


def test_deck_with_an_unknown_core_port_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt adc_core VINP VINN SPARE\n.ends\n")
    with pytest.raises(readout.ReadError, match="SPARE"):
        cyclic_ratio.deck("header.spice", "cells.spice", core, 1.2, 1)


def shared_setup(tmp_path, corner_title, mos="mos_tt_mismatch"):
    folder = tmp_path / "spec" / f"{corner_title}_sample_1"
    folder.mkdir(parents=True, exist_ok=True)
    typical = folder / "typical_header.spice"
    text = cyclic_ratio.typical_header(header(mos, "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch",
                                              "dio_tt", 27, 1.2))
    typical.write_text(text.replace("* corner sample 7", f"* {corner_title} sample 7"))
    netlist = tmp_path / f"{corner_title}_cells.spice"
    netlist.write_text("* cells\n.subckt ota a b\n.ends\n")
    return typical, netlist, folder


def test_search_runs_once_for_a_sample_at_every_corner(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return 17, {16: 1.9981234567891, 17: 2.0003}
    first = cyclic_ratio.shared_search(*shared_setup(tmp_path, "tt"), search)
    again = cyclic_ratio.shared_search(*shared_setup(tmp_path, "ss_cold"), search)
    assert first == (17, {16: 1.9981234567891, 17: 2.0003}, False)
    assert again == (17, {16: 1.9981234567891, 17: 2.0003}, True)
    assert len(calls) == 1


def test_search_is_not_shared_between_other_cells_or_samples(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return 16, {16: 2.0}
    typical, netlist, folder = shared_setup(tmp_path, "tt")
    cyclic_ratio.shared_search(typical, netlist, folder, search)
    netlist.write_text("* other cells\n")
    cyclic_ratio.shared_search(typical, netlist, folder, search)
    typical.write_text(typical.read_text().replace("seed=7", "seed=8"))
    cyclic_ratio.shared_search(typical, netlist, folder, search)
    assert len(calls) == 3


def test_failed_search_leaves_nothing_to_share(tmp_path):
    def failing():
        raise readout.ReadError("stopped")
    with pytest.raises(readout.ReadError):
        cyclic_ratio.shared_search(*shared_setup(tmp_path, "tt"), failing)
    assert cyclic_ratio.shared_search(*shared_setup(tmp_path, "ff_hot"), lambda: (15, {15: 1.999})) == (15, {15: 1.999}, False)


@pytest.mark.parametrize("text", ["", "{}", '{"word": 16, "ratios": {"17": 2.0}}', '{"word": 16, "ratios": {"16": 4.0}}',
                                  '{"word": "16", "ratios": {"16": 2.0}}', "[1, 2]"])
def test_garbled_stored_search_fails(text):
    with pytest.raises(readout.ReadError):
        cyclic_ratio.parse_search(text)


@pytest.mark.parametrize("text", ["", "{}", '{"blocks": "2"}', '{"blocks": 2.5}', '{"blocks": -1}', '{"blocks": 9}',
                                  '{"blocks": true}', "[3]"])
def test_garbled_stored_settling_fails(text):
    with pytest.raises(readout.ReadError):
        cyclic_ratio.parse_settling(text)


def test_settling_is_counted_once_for_every_sample(tmp_path):
    calls = []

    def settle():
        calls.append(1)
        return 3
    for seed in (7, 8):
        typical, netlist, folder = shared_setup(tmp_path, "ss_cold")
        nominal = folder / "nominal.spice"
        nominal.write_text(cyclic_ratio.nominal_header(typical.read_text().replace("seed=7", f"seed={seed}")))
        assert cyclic_ratio.Settling(nominal, netlist, folder, settle).wait() == 3
    assert len(calls) == 1


def nominal_settling(tmp_path, corner_title):
    """A Settling of this corner that counts 2 blocks, and the folder of its shared runs."""
    typical, netlist, folder = shared_setup(tmp_path, corner_title)
    nominal = folder / "nominal.spice"
    nominal.write_text(cyclic_ratio.nominal_header(typical.read_text()))
    store = folder.parent / "shared_runs"
    store.mkdir()
    return cyclic_ratio.Settling(nominal, netlist, folder, lambda: 2), store


def test_a_run_that_finds_the_count_being_made_goes_on(tmp_path):
    settling, store = nominal_settling(tmp_path, "ss_cold")
    # another run holds the lock while it counts
    with open(store / f"{settling.key}.lock", "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX)
        assert settling.known() is None
    assert settling.known() == 2
    assert settling.wait() == 2


class Counting:
    """A settling count that another run makes: unknown for the first asks, then known."""

    def __init__(self, lead, unknown):
        self.lead, self.unknown, self.waited = lead, unknown, False

    def known(self):
        self.unknown -= 1
        return None if self.unknown >= 0 else self.lead

    def wait(self):
        self.waited = True
        return self.lead


@pytest.mark.parametrize("unknown", [0, 1, 3, 4, 5])
def test_settled_ratio_is_the_block_after_the_settling_blocks(unknown):
    # unequal ratios, so that a block too early or too late is caught
    values = [1.9991, 2.0003, 2.0009, 2.0012, 2.0014, 2.0015]
    blocks = iter(values)
    taken = []

    def block():
        taken.append(next(blocks))
        return taken[-1]
    lines = []
    assert cyclic_ratio.settled_ratio(block, Counting(3, unknown), lines.append) == 2.0012
    # four blocks are enough; while the count is unknown, the run goes on, up to five
    assert len(taken) == (5 if unknown >= 5 else 4)
    assert "read after 3 settling blocks" in lines[0]


def test_settled_ratio_waits_after_the_longest_count():
    blocks = iter([1.99, 1.995, 1.998, 1.999, 1.9995, 2.2])
    counting = Counting(0, 99)
    assert cyclic_ratio.settled_ratio(lambda: next(blocks), counting, print) == 1.99
    assert counting.waited


def test_settled_ratio_of_a_garbled_count_fails(tmp_path):
    settling, store = nominal_settling(tmp_path, "ff_hot")
    (store / f"{settling.key}.json").write_text('{"blocks": "x"}')
    with pytest.raises(readout.ReadError):
        cyclic_ratio.settled_ratio(lambda: 2.0, settling, print)


def unsettled():
    raise readout.ReadError("the output common mode is 0.544 V at common_a_pos")


def test_settling_counts_a_block_without_a_ratio_as_unsettled():
    blocks = iter([unsettled, lambda: 1.999723, lambda: 2.000760, lambda: 2.001118, lambda: 2.001221, lambda: 2.001270])
    lines = []
    assert cyclic_ratio.settling_blocks(lambda: next(blocks)(), lines.append) == 4
    assert "no ratio: the output common mode" in lines[0]


def test_settled_ratio_takes_a_settling_block_without_a_ratio():
    blocks = iter([unsettled, lambda: 1.999207, lambda: 1.999663, lambda: 1.999751])
    lines = []
    assert cyclic_ratio.settled_ratio(lambda: next(blocks)(), cyclic_ratio.Counted(3), lines.append) == 1.999751
    assert any("no ratio" in line and "block 1" in line for line in lines)


@pytest.mark.parametrize("unknown", [0, 5])
def test_settled_ratio_goes_on_past_a_block_without_a_ratio(unknown):
    blocks = iter([lambda: 1.998, lambda: 1.999, unsettled, lambda: 1.9995, lambda: 1.9996])
    lines = []
    assert cyclic_ratio.settled_ratio(lambda: next(blocks)(), Counting(2, unknown), lines.append) == 1.9995
    assert "in block 4" in lines[0]


def test_settled_ratio_fails_when_no_block_after_the_count_reads_a_ratio():
    blocks = iter([lambda: 1.998, lambda: 1.999, unsettled, unsettled, unsettled, lambda: 1.9996])
    with pytest.raises(readout.ReadError, match="common mode"):
        cyclic_ratio.settled_ratio(lambda: next(blocks)(), Counting(2, 0), print)


def stopped():
    raise cyclic_ratio.SimulationError("ngspice failed on corner.sp: Timestep too small")


@pytest.mark.parametrize("unknown", [1, 2, 5])
def test_a_stop_after_the_figure_leaves_the_figure(unknown):
    blocks = iter([lambda: 2.00061, stopped, lambda: 2.2])
    lines = []
    assert cyclic_ratio.settled_ratio(lambda: next(blocks)(), Counting(0, unknown), lines.append) == 2.00061
    # with the count known after the first block, the second never runs
    assert ("ngspice stopped in block 2" in lines[-1]) == (unknown > 1)


@pytest.mark.parametrize("unknown", [0, 1, 5])
def test_a_stop_before_the_figure_fails(unknown):
    blocks = iter([lambda: 1.999, stopped, lambda: 2.0])
    with pytest.raises(cyclic_ratio.SimulationError, match="Timestep"):
        cyclic_ratio.settled_ratio(lambda: next(blocks)(), Counting(1, unknown), print)


def test_a_stop_after_blocks_without_a_ratio_fails():
    blocks = iter([unsettled, stopped, lambda: 2.0])
    with pytest.raises(cyclic_ratio.SimulationError, match="Timestep"):
        cyclic_ratio.settled_ratio(lambda: next(blocks)(), Counting(0, 3), print)
