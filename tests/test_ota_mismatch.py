"""Recording the OTA's load current over mismatch samples."""

import pytest

from hybrid_adc import ota_mismatch


def write_sample(folder, corner, index, text):
    path = folder / "spec" / "ota_op" / f"{corner}_sample_{index}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def write_corner(folder, corner, loads):
    for index, (load_p, load_n) in enumerate(loads, start=1):
        write_sample(folder, corner, index, f"load_p_ua = {load_p}\nload_n_ua = {load_n}\nsupply_ua = 150\n")


def test_a_known_mean_and_sigma(tmp_path):
    write_corner(tmp_path, "ss_hot", [(14, 20), (16, 20), (18, 20)])
    corner, samples = ota_mismatch.read_corner(tmp_path)
    stats, misses = ota_mismatch.summary(samples, 15)
    assert corner == "ss_hot"
    assert stats["OUTP"][:2] == pytest.approx((16.0, 2.0))
    assert stats["OUTP"][2] == pytest.approx(0.125)
    assert stats["OUTP"][3:] == (14, 1)
    assert stats["OUTN"][:3] == pytest.approx((20.0, 0.0, 0.0))
    assert [sample[0] for sample in misses] == [1]


@pytest.mark.parametrize("loads, side", [([(15, 20), (17, 22)], "OUTP"), ([(20, 15), (22, 17)], "OUTN")])
def test_the_worst_side_is_found_in_either_order(loads, side):
    samples = [(index, *pair) for index, pair in enumerate(loads, start=1)]
    stats, _ = ota_mismatch.summary(samples, 10)
    assert ota_mismatch.worst(stats)[0] == side


def test_samples_are_read_in_order_of_their_number(tmp_path):
    write_corner(tmp_path, "ss_cold", [(15 + index, 16) for index in range(11)])
    _, samples = ota_mismatch.read_corner(tmp_path)
    assert [sample[0] for sample in samples] == list(range(1, 12))
    assert samples[-1][1] == 25


def test_the_record_lists_every_miss(tmp_path):
    write_corner(tmp_path, "ss_cold", [(14.2, 14.3), (15.5, 15.6), (16.1, 14.9)])
    text = ota_mismatch.record([ota_mismatch.read_corner(tmp_path)], 15, 0.1, "make ota-mismatch", "abc1234")
    assert "Samples below 15 uA: 1, 3." in text
    assert "| 2 | 15.50 | 15.60 | met |" in text
    assert "commit abc1234" in text


@pytest.mark.parametrize("text", ["load_p_ua = 15\n", "load_p_ua = 15\nload_n_ua = garbled\n",
                                  "load_p_ua = 15\nload_n_ua = 16\nError: no such vector\n"])
def test_a_garbled_sample_fails(tmp_path, text):
    write_sample(tmp_path, "ss_hot", 1, text)
    write_sample(tmp_path, "ss_hot", 2, "load_p_ua = 15\nload_n_ua = 16\n")
    with pytest.raises(ota_mismatch.RecordError):
        ota_mismatch.read_corner(tmp_path)


def test_a_missing_run_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "record.md"
    assert ota_mismatch.main([str(out), "make ota-mismatch", "abc1234", str(tmp_path / "none")]) == 1
    assert not out.exists()


def test_one_sample_gives_no_sigma():
    with pytest.raises(ota_mismatch.RecordError):
        ota_mismatch.summary([(1, 15.0, 16.0)], 15)
