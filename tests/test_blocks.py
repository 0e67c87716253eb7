"""Block figures that the model takes."""

import math

import pytest

from hybrid_adc import blocks, readout

NETLIST = """.subckt capnet a b
xcinp TOPP CINBP cap_cmim w=19.945u l=19.945u
xcrp TOPP CRBP cap_cmim w=10u l=20u
xcxp1 CXTP CXBP cap_cmim w=19.945u l=19.305u
.ends
"""

NOISE = """onoise_total = 2.0e-04
onoise_total_n.xota.x1.nsg13_lv_pmos = 1.7e+03
onoise_total_n.xota.x1.nsg13_lv_pmos_idid = 3.0e-05
onoise_total_n.xota.x1.nsg13_lv_pmos_igig = 4.0e-05
onoise_total_n.xota.x1.nsg13_lv_pmos_flicker = 9.0e-05
onoise_total_n.xota.x2.nsg13_lv_nmos = 5.0e+02
onoise_total_n.xota.x2.nsg13_lv_nmos_idid = 1.2e-04
onoise_total_n.xcap.x3.nsg13_lv_nmos = 1.0e+00
onoise_total_n.xcap.x3.nsg13_lv_nmos_idid = 5.0e-04
onoise_total_r.xota.xr1.rr1 = 1.0e-05
onoise_total_r.xota.xr1.rr1_thermal = 1.0e-05
onoise_total_r.xota.xr1.rr1_1overf = 7.0e-05
"""


def test_capacitor_sizes_read_each_named_instance():
    assert blocks.capacitor_sizes(NETLIST) == {"xcinp": (19.945, 19.945), "xcrp": (10.0, 20.0)}


def test_capacitor_sizes_fail_without_an_instance():
    with pytest.raises(blocks.BlockError, match="xcrp"):
        blocks.capacitor_sizes(NETLIST.replace("xcrp", "xcrq"))


def test_device_noise_sums_the_thermal_sources_of_the_ota_only():
    total, sources = blocks.device_noise(NOISE)
    # idid and igig of x1, idid of x2, thermal of the resistor; no flicker, no device totals, no xcap
    assert sources == 4
    assert total == pytest.approx(math.sqrt(3e-5 ** 2 + 4e-5 ** 2 + 1.2e-4 ** 2 + 1e-5 ** 2))


def test_device_noise_fails_on_no_source_or_a_garbled_value():
    with pytest.raises(blocks.BlockError, match="no noise source"):
        blocks.device_noise("onoise_total = 1e-4\n")
    with pytest.raises(blocks.BlockError, match="reads"):
        blocks.device_noise(NOISE.replace("3.0e-05", "-3.0e-05"))


def test_ota_figures_fail_on_a_missing_value():
    found = readout.values("gain_centre = 1000\ngain_lowest = 900\noffset_v = 1e-6\nonoise_total = 2e-4\nc_xcinp = 6e-13\n")
    with pytest.raises(readout.ReadError, match="c_xcrp"):
        blocks.ota_figures(found, NOISE)


def test_ota_figures_convert_their_units():
    found = readout.values("gain_centre = 1000\ngain_lowest = 100\noffset_v = 2e-6\nonoise_total = 2e-4\n"
                           "c_xcinp = 6e-13\nc_xcrp = 5.5e-13\n")
    figures = blocks.ota_figures(found, NOISE)
    assert figures["ota_gain_db"] == pytest.approx(60.0)
    assert figures["ota_gain_lowest_db"] == pytest.approx(40.0)
    assert figures["ota_offset_mv"] == pytest.approx(2e-3)
    assert figures["cin_ff"] == pytest.approx(600.0)
    assert figures["cr_ff"] == pytest.approx(550.0)


def test_model_stage_places_the_low_threshold_by_mirror():
    transfers = {"alpha": 1e-3, "beta": 2e-3, "gamma": -3e-3, "delta": 4e-3, "leak": 5e-4, "offset": 0.01}
    comparator = {"threshold_zero_mv": 2.5, "threshold_ref_mv": 60.0, "feedforward_gain": 0.45}
    stage = blocks.model_stage(transfers, comparator)
    assert (stage.alpha, stage.beta, stage.gamma, stage.delta) == (1e-3, 2e-3, -3e-3, 4e-3)
    assert stage.comparator_offset == pytest.approx(0.01)
    assert stage.threshold_high == pytest.approx(0.24)
    assert stage.threshold_low == pytest.approx(-0.22)
    assert stage.feedforward == pytest.approx(0.9)


def test_sampled_noise_is_that_of_the_plan_at_105_c():
    # 8 kT/C with 0.54 pF at 105 C is 278 uV a sample and 35 uV a conversion
    kt_c, ota = blocks.sample_noise_v(105, 0.54e-12, 0.54e-12, 100e-6)
    assert kt_c == pytest.approx(math.sqrt(8 * 1.380649e-23 * 378.15 / 0.54e-12))
    assert blocks.conversion_noise_v(kt_c) * 1e6 == pytest.approx(34.8, abs=0.1)
    # the summing-node noise leaves (Cin + Cr) v on Cf, twice v at the input
    assert ota == pytest.approx(200e-6)
