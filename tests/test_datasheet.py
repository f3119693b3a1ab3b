import numpy as np
import pytest

from ladder import datasheet, measure
from ladder.measure import MeasurementError


TUNING_LOG = """Circuit: maeladderfilter cut-off against the tuning pin at every trim code
tuning: code pin_V rail_V f3db_MHz gain_10m_dB
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tuning: 0 0.80 0.8018 187.064 -1.1666
tuning: 0 0.82 0.8214 216.181 -1.1816
tuning: 1 0.80 0.8018 150.36 -1.1670
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_tagged_rows_reads_the_echoed_table(tmp_path):
    table = measure.tagged_rows(write(tmp_path, TUNING_LOG), "tuning", datasheet.TUNING_COLUMNS)
    assert list(table["code"]) == [0, 0, 1]
    assert table["f3db_MHz"][1] == pytest.approx(216.181)
    assert table["rail_V"][2] == pytest.approx(0.8018)


@pytest.mark.parametrize("text", [
    TUNING_LOG.replace("216.181", "garbled"),
    TUNING_LOG.replace("tuning: code pin_V", "tuning: pin_V code"),
    TUNING_LOG.replace("tuning: 1 0.80 0.8018 150.36 -1.1670", "tuning: 1 0.80 0.8018 150.36"),
    TUNING_LOG.replace("187.064", "nan"),
    "Circuit: nothing echoed\n",
])
def test_tagged_rows_refuses_a_garbled_log(tmp_path, text):
    with pytest.raises(MeasurementError):
        measure.tagged_rows(write(tmp_path, text), "tuning", datasheet.TUNING_COLUMNS)


def body_table(nmos_crossing, pmos_crossing):
    """Junction currents that reach 1% of a 10 uA drain current at the given biases."""
    bias = np.arange(0, 1.0001, 0.1)
    drain = np.full_like(bias, 10.0)
    table = {"bias_V": bias, "nmos_id_uA": drain, "pmos_id_uA": drain}
    for device, crossing in (("nmos", nmos_crossing), ("pmos", pmos_crossing)):
        table[f"{device}_body_A"] = 1e-7 * 10 ** ((bias - crossing) / 0.06)
    return table


def test_forward_limit_is_the_last_bias_below_one_percent():
    table = body_table(0.65, 0.85)
    assert table["bias_V"][datasheet.forward_limit(table, "nmos")] == pytest.approx(0.6)
    assert table["bias_V"][datasheet.forward_limit(table, "pmos")] == pytest.approx(0.8)


@pytest.mark.parametrize("nmos, pmos", [(0.65, 0.85), (0.85, 0.65)])
def test_common_limit_takes_the_lower_device(nmos, pmos):
    table = body_table(nmos, pmos)
    assert table["bias_V"][datasheet.common_limit(table)] == pytest.approx(0.6)


def test_forward_limit_refuses_a_junction_that_conducts_with_no_bias():
    with pytest.raises(MeasurementError):
        datasheet.forward_limit(body_table(-0.1, 0.8), "nmos")
