# -----------------------------------------------------------------------------
# test_signoff_sim.py  the one rule for signoff sim calls
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import signoff_sim  # noqa: E402
from signoff_sim import SimulationError  # noqa: E402

CLOSING = "Not a sign-off. Extracted netlists; runs in build/x/spec\n"

MET = """twotone tt inj=1.0: iip3_dbm=12.469, iip3_low_dbm=12.469, peak_ifp_v=0.19937
twotone tt inj=0.0: iip3_dbm=4.217, iip3_low_dbm=4.217, peak_ifp_v=0.19191
row iip3_transistor, met: 4.21696 dBm (at least 1) at tt inj=0.0
""" + CLOSING

MISSED = """model tt: iip3_dbm=8.7482, iip3_improvement_db=4.4053
row iip3_improvement, missed: 4.40531 dB (at least 6) at tt
row iip3, met: 8.74823 dBm (at least 1) at tt
""" + CLOSING

FAILED = """split tt inj=1.0: no line 'name = number' was printed
split tt inj=0.0: iip3_dbm=4.2
""" + CLOSING

SAMPLES = """supply tt mismatch: 2 of 6 runs failed: ngspice error; see build/x/run.log
row supply_rejection, not measured: 2 runs failed
""" + CLOSING

NOT_A_NUMBER = """loops tt: diff_pm_deg=none, cmfb_pm_deg=66.1
""" + CLOSING

SHORTENED = """loops tt: diff_pm_deg=61.185, icm_pm_deg=63.105 and 2 more
supply tt mismatch: psrr_db=41.2..45.3(sigma 1.4) and 1 more
""" + CLOSING

SHORTENED_GARBLED = """loops tt: diff_pm_deg=61.185, icm_pm_deg=63.105 and some more
""" + CLOSING

RANGE = """supply tt mismatch: psrr_db=41.2..45.3(sigma 1.4), offset_mv=-3.1..9.9(sigma 4.8)
row supply_rejection, met: 41.2 dB (at least 40) at tt
""" + CLOSING


def test_met_run_gives_figures_by_setting():
    outcome = signoff_sim.judge(["signoff", "sim"], 0, MET, ["twotone"])
    assert outcome.figures("twotone", "tt", inj=1)["iip3_dbm"] == 12.469
    assert outcome.figures("twotone", "tt", inj=0)["iip3_dbm"] == 4.217
    assert outcome.missed == []
    assert outcome.netlists == "Extracted netlists"
    with pytest.raises(SimulationError):
        outcome.figures("twotone", "ss_cold", inj=1)


def test_missed_row_is_a_result():
    outcome = signoff_sim.judge(["signoff", "sim"], 1, MISSED, ["model"])
    assert outcome.figures("model", "tt")["iip3_improvement_db"] == 4.4053
    assert outcome.missed == ["iip3_improvement missed: 4.40531 dB (at least 6) at tt"]


@pytest.mark.parametrize("text", [FAILED, SAMPLES, NOT_A_NUMBER, SHORTENED_GARBLED])
def test_failed_run_fails_with_either_exit(text):
    benches = [text.split()[0]]
    for code in (0, 1):
        with pytest.raises(SimulationError, match="failed"):
            signoff_sim.judge(["signoff", "sim"], code, text, benches)


def test_sample_ranges_are_read():
    outcome = signoff_sim.judge(["signoff", "sim"], 0, RANGE, ["supply"])
    assert outcome.runs[("supply", "tt mismatch", ())]["psrr_db"] == (41.2, 45.3)


@pytest.mark.parametrize("code, text", [
    (2, MET), (1, MET.replace(CLOSING, "")), (1, "Traceback (most recent call last):\n"), (0, "")])
def test_unfinished_call_fails(code, text):
    with pytest.raises(SimulationError, match="did not finish"):
        signoff_sim.judge(["signoff", "sim"], code, text, ["twotone"])


def test_bench_without_figures_fails():
    with pytest.raises(SimulationError, match="no figures printed for loops"):
        signoff_sim.judge(["signoff", "sim"], 0, MET, ["twotone", "loops"])


def test_unparsed_verdict_fails():
    with pytest.raises(SimulationError):
        signoff_sim.judge(["signoff", "sim"], 1, "model tt: a=1\nrow gain missed 10.2\n" + CLOSING, ["model"])


def test_command_line():
    out = signoff_sim.ROOT / "build" / "records" / "probe"
    words = signoff_sim.command("records/records.toml", ["twotone"], ["tt", "ff_hot"], out, 2,
                                at={"inj": [1, 0], "tstop": "600n", "ptone": -27.5}, samples=0, schematic=True)
    assert words == ["signoff", "sim", "records/records.toml", "twotone", "--corner", "tt,ff_hot",
                     "--out", "build/records/probe", "-j", "2", "--at", "inj=1,0", "--at", "tstop=600n",
                     "--at", "ptone=-27.5", "--samples", "0", "--schematic"]


class Done:
    def __init__(self, code, text):
        self.returncode, self.stdout, self.stderr = code, text, ""


def test_run_keeps_the_log(tmp_path, monkeypatch):
    monkeypatch.setattr(signoff_sim.subprocess, "run", lambda *args, **kwargs: Done(1, FAILED))
    with pytest.raises(SimulationError):
        signoff_sim.run("c.toml", ["split"], ["tt"], tmp_path / "split", log=tmp_path / "split.log")
    assert (tmp_path / "split.log").read_text().startswith("signoff sim c.toml split")


def test_shortened_line_keeps_its_figures_and_counts_the_rest():
    outcome = signoff_sim.judge(["signoff", "sim"], 0, SHORTENED, ["loops", "supply"])
    assert outcome.figures("loops", "tt") == {"diff_pm_deg": 61.185, "icm_pm_deg": 63.105}
    assert outcome.truncated == {("loops", "tt", ()): 2, ("supply", "tt mismatch", ()): 1}
    assert outcome.runs[("supply", "tt mismatch", ())]["psrr_db"] == (41.2, 45.3)


def test_whole_line_is_not_counted_as_shortened():
    outcome = signoff_sim.judge(["signoff", "sim"], 0, RANGE, ["supply"])
    assert outcome.truncated == {}
