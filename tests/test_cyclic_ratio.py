"""Cyclic doubling-ratio bench: header, word pick, ratio reading and deck."""

import re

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


# Word pick on the model

def binary(offset, weights=(0.002, 0.004, 0.008, 0.016, 0.032)):
    """Ratio of each word of a binary trim: offset at word 0 plus the weights of its bits."""
    return lambda word: offset + sum(weight for bit, weight in enumerate(weights) if word >> bit & 1)


def test_model_words_are_mid_code_and_each_bit_flipped():
    assert cyclic_ratio.MODEL_WORDS == (16, 17, 18, 20, 24, 0)
    assert cyclic_ratio.WORDS == 7


def test_ratio_model_rebuilds_every_word():
    # bit 4 3 % long, as a mismatch draw could leave it
    ratio_of = binary(1.9702, (0.002, 0.004, 0.008, 0.016, 0.03296))
    model = cyclic_ratio.ratio_model({word: ratio_of(word) for word in cyclic_ratio.MODEL_WORDS})
    for word in range(32):
        assert model(word) == pytest.approx(ratio_of(word), abs=1e-12)


def test_ratio_model_without_a_bit_fails():
    ratios = {word: binary(1.97)(word) for word in cyclic_ratio.MODEL_WORDS}
    del ratios[20]
    with pytest.raises(readout.ReadError, match="word 20"):
        cyclic_ratio.ratio_model(ratios)


def test_ratio_model_with_a_bit_the_wrong_way_fails():
    ratios = {word: binary(1.97)(word) for word in cyclic_ratio.MODEL_WORDS}
    ratios[0] = ratios[16] + 0.001
    with pytest.raises(readout.ReadError, match="bit 4 lowers"):
        cyclic_ratio.ratio_model(ratios)
    with pytest.raises(readout.ReadError, match="not a 5-bit"):
        cyclic_ratio.ratio_model({word: binary(1.97)(word) for word in cyclic_ratio.MODEL_WORDS})(32)


def test_typical_pick_measures_the_model_words_then_the_picked_one():
    # R(19) = 1.9998, 0.01 % below 2, and R(20) = 2.0018
    ratio_of = binary(1.9618)
    calls = []

    def measured(word):
        calls.append(word)
        return ratio_of(word)
    print("picking the word on the model of a sample 0.6 % low at mid-code")
    word, ratios = cyclic_ratio.typical_pick(measured)
    assert word == 19
    assert calls == [16, 17, 18, 20, 24, 0, 19]
    assert ratios[19] == pytest.approx(1.9998)


def test_typical_pick_of_a_model_word_runs_no_more():
    # R(16) = 2.0002 and the trim step is 0.1 %
    calls = []

    def measured(word):
        calls.append(word)
        return binary(1.9682)(word)
    print("picking the word on the model of a sample 0.01 % high at mid-code")
    word, _ = cyclic_ratio.typical_pick(measured)
    assert word == 16
    assert calls == list(cyclic_ratio.MODEL_WORDS)


def test_typical_pick_beyond_the_range_fails():
    print("picking the word on the model of a sample 2 % low at word 31")
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        cyclic_ratio.typical_pick(binary(1.898))


# Ratio reading

def printed(before_pos, after_pos, before_neg, after_neg):
    return readout.values(
        f"out_before_pos      =  {before_pos:.7e}\nout_after_pos       =  {after_pos:.7e}\n"
        f"out_before_neg      =  {before_neg:.7e}\nout_after_neg       =  {after_neg:.7e}\n")


def test_ratio_known_answer():
    # an offset of 4 mV on both signs cancels
    found = printed(0.104, 2.0008 * 0.1 + 0.004, -0.096, -2.0008 * 0.1 + 0.004)
    assert cyclic_ratio.ratio(found) == pytest.approx(2.0008, abs=1e-6)


def test_ratio_catches_a_factor_of_two():
    with pytest.raises(readout.ReadError, match="far outside"):
        cyclic_ratio.ratio(printed(0.1, 0.1, -0.1, -0.1))
    with pytest.raises(readout.ReadError, match="far outside"):
        cyclic_ratio.ratio(printed(0.1, 0.4, -0.1, -0.4))


def test_ratio_catches_swapped_signs():
    with pytest.raises(readout.ReadError):
        cyclic_ratio.ratio(printed(0.1, -0.2, -0.1, 0.2))


def test_ratio_without_an_integrated_step_fails():
    with pytest.raises(readout.ReadError, match="never reached Cf"):
        cyclic_ratio.ratio(printed(0.001, 0.002, 0.0005, 0.001))


def test_ratio_with_a_missing_value_fails():
    found = printed(0.1, 0.2, -0.1, -0.2)
    del found["out_after_neg"]
    with pytest.raises(readout.ReadError, match="out_after_neg"):
        cyclic_ratio.ratio(found)


# Deck

def pwl_times(deck):
    for match in re.finditer(r"(?m)^(v\w+) \S+ 0 pwl\(([^)]*)\)", deck):
        yield match[1], [float(time) for time in match[2].split()[::2]]


def test_deck_sources_step_forward_in_time():
    deck = cyclic_ratio.deck("header.spice", "cells.spice", cyclic_ratio.WORDS)
    sources = dict(pwl_times(deck))
    assert {"vrst", "vrstb", "vsmp", "vsmpb", "vxsmp", "vxsmpb", "vxtop", "vvinp", "vvinn"} <= set(sources)
    for name, times in sources.items():
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_deck_reads_each_block_before_it_pauses():
    for index in range(cyclic_ratio.WORDS):
        reads = [float(value) for value in re.findall(r"at=(\S+)", "\n".join(cyclic_ratio.measure_lines(index)))]
        assert cyclic_ratio.pause_time(index) < min(reads) < max(reads) < cyclic_ratio.pause_time(index + 1)


def levels(deck, name):
    match = re.search(rf"(?m)^v{name} \S+ 0 pwl\(([^)]*)\)", deck)
    values = match[1].replace("{", "").replace("*vdd}", "").split()
    return list(zip((float(time) for time in values[::2]), (float(level) for level in values[1::2])))


def level_at(points, time):
    return [level for point_time, level in points if point_time <= time][-1]


def test_cf_is_out_of_reset_from_each_transfer_to_its_read():
    deck = cyclic_ratio.deck("header.spice", "cells.spice", cyclic_ratio.WORDS)
    reset = levels(deck, "rst")
    clock = cyclic_ratio.CLOCK
    for index in range(cyclic_ratio.WORDS):
        for integrate, double, read in cyclic_ratio.block(index).values():
            for time in (integrate * clock + cyclic_ratio.P1_RISE, integrate * clock + cyclic_ratio.P2_RISE,
                         double * clock + cyclic_ratio.READ, read * clock + cyclic_ratio.READ):
                assert level_at(reset, time) == 0, (index, time)
            # reset in the transfer half of the read clock, where the run pauses
            assert level_at(reset, read * clock + cyclic_ratio.PAUSE) == 1


def test_blocks_follow_each_other_clock_by_clock():
    for index in range(cyclic_ratio.WORDS):
        clocks = [*cyclic_ratio.block(index)["pos"], *cyclic_ratio.block(index)["neg"]]
        assert clocks == list(range(clocks[0], clocks[0] + cyclic_ratio.BLOCK_CLOCKS))
        assert cyclic_ratio.block(index + 1)["pos"][0] == clocks[-1] + 1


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
def test_garbled_stored_search_fails(tmp_path, text):
    path = tmp_path / "search.json"
    path.write_text(text)
    with pytest.raises(readout.ReadError):
        cyclic_ratio.read_search(path)
