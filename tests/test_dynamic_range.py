import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from dynamic_range import dynamic_range  # noqa: E402


def test_known_answer():
    # 500 ke over 10 e is 93.98 dB; 4993 e over sqrt(4993 + 100^2) e is 32.21 dB.
    dr_db, snr_db = dynamic_range(4993, 500e3, 10, 100)
    assert dr_db == pytest.approx(20 * math.log10(5e4), abs=1e-9)
    assert snr_db == pytest.approx(32.2083, abs=1e-3)


def test_read_noises_not_swapped():
    # The HCG read noise sets the DR and the LCG read noise the transition SNR.
    dr_db, snr_db = dynamic_range(4993, 500e3, 100, 10)
    assert dr_db == pytest.approx(73.98, abs=0.01)
    assert snr_db == pytest.approx(20 * math.log10(4993 / math.sqrt(4993 + 100)), abs=1e-9)


@pytest.mark.parametrize("values", [(0, 5e5, 10, 100), (4993, 5e5, float("nan"), 100), (4993, 4000, 10, 100),
                                    (4993, 5e5, 10, -1)])
def test_bad_inputs_fail(values):
    with pytest.raises(ValueError):
        dynamic_range(*values)
