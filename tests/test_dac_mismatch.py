import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import dac_mismatch  # noqa: E402
from dac_mismatch import DacMismatchError, parse_figures, summarize  # noqa: E402

UNIT = 4.0
IDAC = 70.0


def figures(scale=(1, 1, 1, 1, 1), half=0.5, quarter=0.25, idac=IDAC):
    sample = {"idac_first_na": idac, "idac_second_na": idac, "half_na": half * UNIT * idac / IDAC,
              "idac_third_na": idac, "quarter_na": quarter * UNIT * idac / IDAC}
    for bit in range(5):
        sample[f"bit{bit}_na"] = 2 ** bit * UNIT * scale[bit] * idac / IDAC
    return sample


def printed(sample):
    return "\n".join(f"{name} = {value}" for name, value in sample.items()) + "\n"


def test_bit_sigma_known_answer():
    # bit 0 at +1 % and -1 %, bit 1 moving against it so the array's mean unit stays put
    samples = [figures(scale=(1.01, 0.995, 1, 1, 1)), figures(scale=(0.99, 1.005, 1, 1, 1))]
    summary = summarize(figures(), samples)
    assert summary["bit_sigma_pct"][0] == pytest.approx(2 ** 0.5, rel=1e-6)
    assert summary["bit_sigma_pct"][1] == pytest.approx(0.5 * 2 ** 0.5, rel=1e-6)
    assert summary["bit_sigma_pct"][4] == pytest.approx(0, abs=1e-9)
    assert summary["lsb_unit_sigma_pct"] == pytest.approx(2 ** 0.5, rel=1e-6)
    assert summary["gain_sigma_pct"] == pytest.approx(0, abs=1e-9)


def test_common_gain_is_not_unit_mismatch():
    # every bit 2 % high in one sample and 2 % low in the other: a bank-to-array gain, no unit error
    samples = [figures(scale=(1.02,) * 5), figures(scale=(0.98,) * 5)]
    summary = summarize(figures(), samples)
    assert summary["lsb_unit_sigma_pct"] == pytest.approx(0, abs=1e-9)
    assert summary["gain_sigma_pct"] == pytest.approx(2 * 2 ** 0.5, rel=1e-6)
    assert summary["bit_sigma_pct"][3] == pytest.approx(2 * 2 ** 0.5, rel=1e-6)


def test_bits_follow_their_own_reference():
    # a sample whose reference is 10 % high scales every bit with it: no bit error, only spread
    samples = [figures(idac=IDAC * 1.1), figures(idac=IDAC * 0.9)]
    summary = summarize(figures(), samples)
    assert max(summary["bit_sigma_pct"]) == pytest.approx(0, abs=1e-9)
    assert summary["idac_max_pct"] == pytest.approx(10, rel=1e-9)
    assert summary["idac_min_pct"] == pytest.approx(-10, rel=1e-9)


def test_half_ratio_known_answer():
    samples = [figures(half=0.45), figures(half=0.55)]
    summary = summarize(figures(), samples)
    assert summary["half_ratio_mean"] == pytest.approx(1.0, rel=1e-9)
    assert summary["half_ratio_sigma"] == pytest.approx(0.1 * 2 ** 0.5, rel=1e-6)


def test_quarter_ratio_known_answer():
    samples = [figures(quarter=0.225), figures(quarter=0.275)]
    summary = summarize(figures(), samples)
    assert summary["quarter_ratio_mean"] == pytest.approx(1.0, rel=1e-9)
    assert summary["quarter_ratio_sigma"] == pytest.approx(0.1 * 2 ** 0.5, rel=1e-6)
    assert summary["half_ratio_mean"] == pytest.approx(1.0, rel=1e-9)


def test_quarter_follows_its_own_reference():
    # the third window's reference 10 % high carries the quarter with it
    sample = figures(quarter=0.25 * 1.1)
    sample["idac_third_na"] = IDAC * 1.1
    summary = summarize(figures(), [sample, figures()])
    assert summary["quarter_ratio_mean"] == pytest.approx(1.0, rel=1e-9)
    assert summary["quarter_ratio_sigma"] == pytest.approx(0, abs=1e-9)


def test_half_on_the_wrong_scale_reads_low():
    summary = summarize(figures(), [figures(half=0.25), figures(half=0.25)])
    assert summary["half_ratio_mean"] == pytest.approx(0.5, rel=1e-9)


def test_parse_reads_printed_figures():
    sample = figures()
    assert parse_figures("noise line\n" + printed(sample)) == pytest.approx(sample)


def test_parse_missing_figure_fails():
    sample = figures()
    del sample["bit3_na"]
    with pytest.raises(DacMismatchError):
        parse_figures(printed(sample))


def test_parse_garbled_figure_fails():
    text = printed(figures()).replace("half_na = 2.0", "half_na = 2.0.0")
    with pytest.raises(DacMismatchError):
        parse_figures(text)


def test_parse_nan_fails():
    text = printed(figures()).replace("half_na = 2.0", "half_na = nan")
    with pytest.raises(DacMismatchError):
        parse_figures(text)


def test_negative_current_fails():
    sample = figures()
    sample["bit2_na"] = -sample["bit2_na"]
    with pytest.raises(DacMismatchError):
        summarize(figures(), [sample, figures()])


def test_one_sample_fails():
    with pytest.raises(DacMismatchError):
        summarize(figures(), [figures()])


def test_deck_gets_the_sample_header():
    text = dac_mismatch.deck_text(Path("/somewhere/header.spice"))
    assert ".include /somewhere/header.spice" in text
    assert ".lib " not in text
    assert "../spice/" not in text
