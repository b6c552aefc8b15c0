# ----------------------------------------------------------------
# test_records.py
# Spreads, yield and DNL of the model's long records
# ----------------------------------------------------------------
import numpy as np
import pytest

from rangegate import model, records
from rangegate.model_params import extremes, mismatch_samples
from conftest import write_table

NOMINAL = np.linspace(3.0, 1.0, 32)


def dac_sample(folder, number, errors):
    """A code DAC sample whose five weights are off by the given shares."""
    unit = 2e-6
    weights = [1, 2, 4, 8, 16]
    current = []
    for code in range(32):
        units = sum(weight * (1 + error) for bit, (weight, error) in enumerate(zip(weights, errors))
                    if code >> bit & 1)
        current.append(22e-6 + unit * units)
    sample = folder / f"tt_sample_{number}"
    sample.mkdir()
    write_table(sample / "code_dac.dat", ["code", "current"], [np.arange(32.0), np.array(current)])


def mismatch_sample(folder, number, chain, period):
    sample = folder / f"tt_sample_{number}"
    sample.mkdir()
    (sample / "post.log").write_text(f"chain_ns = {chain}\nperiod_ns = {period}\ncal_delay_ns = 3.0\n")


# ---------------------------------------------------------------- spreads

def test_weight_spreads_by_hand(tmp_path):
    dac_sample(tmp_path, 1, [0, 0, 0, 0, 0])
    dac_sample(tmp_path, 2, [0, 0, 0, 0, 0])
    # the same unit for bit 0 at +20%: the sample's own unit moves by 0.2/31
    dac_sample(tmp_path, 3, [0.2, 0, 0, 0, 0])
    sigma = records.weight_spreads(tmp_path)
    unit = 1 + 0.2 / 31
    expected_bit0 = np.std([0, 0, 1.2 / unit - 1], ddof=1)
    expected_bit4 = np.std([0, 0, 1 / unit - 1], ddof=1)
    assert sigma[0] == pytest.approx(expected_bit0, rel=1e-6)
    assert sigma[4] == pytest.approx(expected_bit4, rel=1e-6)
    assert sigma[0] > 10 * sigma[4]


def test_weight_spreads_refuse_bad_input(tmp_path):
    with pytest.raises(model.ModelError, match="fewer than two"):
        records.weight_spreads(tmp_path)
    dac_sample(tmp_path, 1, [0] * 5)
    broken = tmp_path / "tt_sample_2"
    broken.mkdir()
    (broken / "code_dac.dat").write_text("code current\n0 garbled\n1 2\n")
    with pytest.raises(model.ModelError):
        records.weight_spreads(tmp_path)


def test_chain_spreads_and_extremes(tmp_path):
    mismatch_sample(tmp_path, 1, 2.70, 3.00)
    mismatch_sample(tmp_path, 2, 2.80, 3.00)
    mismatch_sample(tmp_path, 3, 2.75, 2.90)
    samples = mismatch_samples(tmp_path)
    chain_sigma, ratio_sigma = records.chain_spreads(samples)
    chain = np.array([2.70, 2.80, 2.75])
    ratio = chain / np.array([3.00, 3.00, 2.90])
    assert chain_sigma == pytest.approx(np.std(chain, ddof=1) / chain.mean())
    assert ratio_sigma == pytest.approx(np.std(ratio, ddof=1) / ratio.mean())
    params = {"fixed_ns": 0.3, "charge_fc": 65.0, "unit_ua": 1.8, "base_units": 11.2, "trim_exponent": 0.93,
              "overhead_ns": 0.27, "rise_ns": 0.6, "jitter_ps": 4.0, "ring_scale": 1.0}
    sets = extremes(params, samples)
    # sample 1 has the smallest ratio, sample 3 the largest
    assert sets["mismatch_low"][1] == 1 and sets["mismatch_high"][1] == 3
    assert sets["mismatch_low"][0]["ring_scale"] > 1 > sets["mismatch_high"][0]["ring_scale"]


def test_mismatch_samples_refuse_a_garbled_log(tmp_path):
    mismatch_sample(tmp_path, 1, 2.70, 3.00)
    sample = tmp_path / "tt_sample_2"
    sample.mkdir()
    (sample / "post.log").write_text("chain_ns = 2.7\nperiod_ns = nothing\n")
    with pytest.raises(model.ModelError):
        mismatch_samples(tmp_path)


def test_draw_is_fixed_by_its_seed():
    first = records.draw(500, 0.01, 0.02, [0.03] * 5)
    second = records.draw(500, 0.01, 0.02, [0.03] * 5)
    assert np.array_equal(first, second)
    assert first.shape == (500, 8)
    assert np.std(first[:, 1]) == pytest.approx(0.01, rel=0.15)
    assert np.mean(first[:, 7]) == pytest.approx(16, rel=0.01)


# ---------------------------------------------------------------- figures

def test_yield_counts_each_limit():
    delays = np.tile(NOMINAL, (4, 1))
    delays[1, 0] = 3.16
    delays[2, -1] = 1.11
    delays[3, 0] = 2.86
    both, code0, code31 = records.yield_share(delays)
    assert (both, code0, code31) == (pytest.approx(0.5), pytest.approx(0.75), pytest.approx(0.75))


def test_worst_dnl_either_order():
    delays = np.tile(NOMINAL, (2, 1))
    step = NOMINAL[0] - NOMINAL[1]
    # sample 0: first step +0.5, last step -0.8; sample 1: first +0.8, last -0.5
    delays[0, 0] += 0.5 * step
    delays[0, 31] += 0.8 * step
    delays[1, 0] += 0.8 * step
    delays[1, 31] += 0.5 * step
    worst = records.worst_dnl(delays, NOMINAL)
    assert worst[0] == pytest.approx(-0.8)
    assert worst[1] == pytest.approx(0.8)


def test_worst_dnl_sees_a_reversal():
    delays = NOMINAL.copy()[None, :]
    delays[0, 8] = delays[0, 7] + 0.01
    assert records.worst_dnl(delays, NOMINAL)[0] < -1


def test_parse_samples_faults():
    line = "sample 1 trim 19 cycles 183 delays " + " ".join("1.0" for _ in range(32))
    trims, cycles, delays = records.parse_samples(line + "\nrecords done\n", 1)
    assert trims[0] == 19 and cycles[0] == 183 and delays.shape == (1, 32)
    with pytest.raises(model.ModelError, match="came back"):
        records.parse_samples(line, 2)
    with pytest.raises(model.ModelError):
        records.parse_samples(line.replace("1.0", "x", 1), 1)
    with pytest.raises(model.ModelError):
        records.parse_samples(" ".join(line.split()[:-1]), 1)
