"""Reading codes and currents from ngspice output."""

import pytest

from hybrid_adc import readout


def bits_text(code, prefix="code1_", high=1.2):
    return "\n".join(f"{prefix}{bit:<14}=  {high * ((code >> bit) & 1):.6e}" for bit in range(12))


def test_values_reads_meas_lines():
    found = readout.values("t_drdy1             =  1.260286e-05 from= 0\nnoise line\ni_vdda = -2.5e-04\n")
    assert found == {"t_drdy1": [1.260286e-05], "i_vdda": [-2.5e-04]}


def test_code_known_answer():
    assert readout.code(readout.values(bits_text(1978)), "code1_", 1.2) == 1978


def test_code_bit_order_is_not_symmetric():
    # 1 and 2048 differ only in which end of the word is set
    assert readout.code(readout.values(bits_text(1)), "code1_", 1.2) == 1
    assert readout.code(readout.values(bits_text(2048)), "code1_", 1.2) == 2048


def test_code_at_another_supply():
    assert readout.code(readout.values(bits_text(3000, high=1.08)), "code1_", 1.08) == 3000


def test_code_rejects_a_bit_at_mid_supply():
    text = "\n".join(line for line in bits_text(5).split("\n") if not line.startswith("code1_3 ")) + "\ncode1_3 = 6.0e-01"
    with pytest.raises(readout.ReadError, match="neither 0 nor 1"):
        readout.code(readout.values(text), "code1_", 1.2)


def test_code_rejects_a_missing_bit():
    text = "\n".join(line for line in bits_text(5).split("\n") if not line.startswith("code1_7 "))
    with pytest.raises(readout.ReadError, match="code1_7"):
        readout.code(readout.values(text), "code1_", 1.2)


def test_code_rejects_garbled_output():
    with pytest.raises(readout.ReadError):
        readout.code(readout.values("code1_0 = failed\nError: measure code1_1\n"), "code1_", 1.2)


def test_one_rejects_two_different_values():
    with pytest.raises(readout.ReadError, match="2 times"):
        readout.one({"x": [1.0, 2.0]}, "x")


def test_current_is_positive_microamps_when_the_source_delivers():
    assert readout.average_current_ua({"i_vdda": [-3.1e-4]}, "i_vdda") == pytest.approx(310.0)
    assert readout.average_current_ua({"i_vdda": [2e-6]}, "i_vdda") == pytest.approx(-2.0)


def test_measure_lines_read_each_drdy():
    lines = readout.measure_lines(2, 1.2)
    assert "meas tran t_drdy2 when v(drdy)=0.6 rise=2" in lines
    assert any("code2_$bit find v(dout$bit) at=$&t_read2" in line for line in lines)
