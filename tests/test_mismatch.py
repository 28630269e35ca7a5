"""Pelgrom mismatch fit"""

import math
import statistics

import numpy as np
import pytest

from howsize.tables.spice import KitError, SpiceError
from howsize.tables import mismatch, mismatch_report
from howsize.tables.mismatch import MismatchError, Pairs

NMOS = "sg13_lv_nmos"
ONE_SIZE = ((2.0, 2.0),)


@pytest.fixture(scope="module")
def one_size(tmp_path_factory):
    """NMOS pairs at one size and the folder of their run"""
    folder = tmp_path_factory.mktemp("one_size")
    return mismatch.simulate(NMOS, folder, sizes=ONE_SIZE), folder


def spread(sigma):
    # three samples whose sample standard deviation is exactly sigma
    return np.array([-sigma, 0.0, sigma])


def test_fit_matches_hand_calculation(one_size):
    pairs, folder = one_size

    # pair the printed values again without the module's parser
    printed = {}
    for line in (folder / "ngspice.out").read_text().splitlines():
        if line.startswith("@n."):
            name, value = line.split("=")
            printed[name.strip()] = abs(float(value))
    dvt = [printed[f"@n.xa0_{index}.n{NMOS}[vth]"] - printed[f"@n.xb0_{index}.n{NMOS}[vth]"]
           for index in range(mismatch.SAMPLES)]
    betas = [(printed[f"@n.xa0_{index}.n{NMOS}[beff]"], printed[f"@n.xb0_{index}.n{NMOS}[beff]"])
             for index in range(mismatch.SAMPLES)]
    dbeta = [2 * (first - second) / (first + second) for first, second in betas]

    width, length = ONE_SIZE[0]
    result = mismatch.fit(pairs)
    assert result.avt == pytest.approx(1e3 * statistics.stdev(dvt) * math.sqrt(width * length), rel=1e-9)
    assert result.abeta == pytest.approx(1e2 * statistics.stdev(dbeta) * math.sqrt(width * length), rel=1e-9)
    assert result.rows[0].pairs == mismatch.SAMPLES


@pytest.mark.parametrize("device", list(mismatch.DEVICES))
def test_fitted_avt_matches_kit(device, tmp_path):
    result = mismatch.fit(mismatch.simulate(device, tmp_path))
    kit_avt = math.sqrt(2) * 1e3 * mismatch_report.kit_parameters(device)["delvto"]
    assert result.avt == pytest.approx(kit_avt, rel=0.2)


@pytest.mark.parametrize("sizes, sigmas, avt, residuals", [
    # x = 1 and 2, A = (6 + 20) / 5
    (((1.0, 1.0), (0.25, 1.0)), (6.0, 10.0), 5.2, (100 * (6 / 5.2 - 1), 100 * (10 / 10.4 - 1))),
    # x = 0.5, 1 and 0.25, A = (1 + 6 + 0.25) / 1.3125
    (((2.0, 2.0), (1.0, 1.0), (2.0, 8.0)), (2.0, 6.0, 1.0), 7.25 / 1.3125, None),
])
def test_least_squares_through_origin(sizes, sigmas, avt, residuals):
    samples = [Pairs(width, length, spread(1e-3 * sigma), spread(1e-2 * 2 * sigma))
               for (width, length), sigma in zip(sizes, sigmas)]
    result = mismatch.fit(samples)
    assert result.avt == pytest.approx(avt, rel=1e-12)
    assert result.abeta == pytest.approx(2 * avt, rel=1e-12)
    assert [row.sigma_vt for row in result.rows] == pytest.approx(sigmas, rel=1e-12)
    if residuals:
        assert [row.residual_vt for row in result.rows] == pytest.approx(residuals, rel=1e-9)


def test_garbled_value_fails(one_size):
    output = (one_size[1] / "ngspice.out").read_text()
    garbled = output.replace(f"@n.xb0_3.n{NMOS}[beff] = ", f"@n.xb0_3.n{NMOS}[beff] = 3.1x", 1)
    with pytest.raises(MismatchError, match="holds no number"):
        mismatch.read_pairs(garbled, NMOS, ONE_SIZE)


def test_missing_value_fails(one_size):
    lines = (one_size[1] / "ngspice.out").read_text().splitlines()
    missing = "\n".join(line for line in lines if not line.startswith(f"@n.xa0_17.n{NMOS}[vth]"))
    with pytest.raises(MismatchError, match="printed 159 sg13_lv_nmos values, expected 160"):
        mismatch.read_pairs(missing, NMOS, ONE_SIZE)


def test_empty_output_fails():
    with pytest.raises(MismatchError, match="printed 0"):
        mismatch.read_pairs("", NMOS, ONE_SIZE)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        mismatch.simulate(NMOS, tmp_path / "run", sizes=ONE_SIZE)


def test_nokit_writes_nothing(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        mismatch.simulate(NMOS, tmp_path / "run", sizes=ONE_SIZE, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        mismatch.build(tmp_path / "runs", 2, tmp_path / "mismatch.json", kit="nokit")
    assert not list(tmp_path.iterdir())


def test_seed_repeats(one_size, tmp_path):
    again = mismatch.simulate(NMOS, tmp_path / "again", sizes=ONE_SIZE)
    other = mismatch.simulate(NMOS, tmp_path / "other", sizes=ONE_SIZE, seed=mismatch.SEEDS[NMOS] + 1)
    first = one_size[0][0]
    assert np.array_equal(again[0].dvt, first.dvt)
    assert np.array_equal(again[0].dbeta, first.dbeta)
    assert not np.any(other[0].dvt == first.dvt)
