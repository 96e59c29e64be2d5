import pytest

from corvale.ngspice import SimulationError, check_log, results, run

PS = 1e-12

# 1 kohm into 100 fF, so the output crosses 63.2 % one time constant (100 ps) after the 10 ps step
RC = """rc step
v1 in 0 pulse(0 1 10p 1p 1p 1n 2n)
r1 in out 1k
c1 out 0 100f
.control
set num_threads=1
tran 1p 400p
meas tran tcross when v(out)=0.632 rise=1
{body}
.endc
.end
"""
GOOD = 'echo "result tcross = $&tcross"\necho run_done'


def test_rc_step(tmp_path):
    log = run(tmp_path, "rc", RC.format(body=GOOD))

    values = results(log, "rc", ["tcross"])

    assert values["tcross"] == pytest.approx(110.5 * PS, abs=1 * PS)
    assert (tmp_path / "rc.log").read_text() == log


def test_printed_error(tmp_path):
    # a measure that misses prints an error, and ngspice still exits 0
    body = "meas tran high when v(out)=5 rise=1\n" + GOOD

    with pytest.raises(SimulationError, match="out of interval"):
        run(tmp_path, "rc", RC.format(body=body))


def test_missing_done_marker(tmp_path):
    body = 'echo "result tcross = $&tcross"'

    with pytest.raises(SimulationError, match="did not reach 'run_done'"):
        run(tmp_path, "rc", RC.format(body=body))


def test_missing_result(tmp_path):
    log = run(tmp_path, "rc", RC.format(body=GOOD))

    with pytest.raises(SimulationError, match="missing: settle"):
        results(log, "rc", ["tcross", "settle"])


@pytest.mark.parametrize("value", ["none", "nan", "inf"])
def test_result_not_a_number(tmp_path, value):
    body = f'echo "result tcross = {value}"\necho run_done'
    log = run(tmp_path, "rc", RC.format(body=body))

    with pytest.raises(SimulationError, match=f"tcross is '{value}'"):
        results(log, "rc", ["tcross"])


def test_nonzero_exit(tmp_path):
    body = GOOD + "\nquit 3"

    with pytest.raises(SimulationError, match="exit 3"):
        run(tmp_path, "rc", RC.format(body=body))


def test_missing_include(tmp_path):
    deck = RC.format(body=GOOD).replace("r1 in", ".include /nonexistent/nokit.sp\nr1 in")

    with pytest.raises(SimulationError, match="exit 1"):
        run(tmp_path, "rc", deck)


def test_ngspice_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(SimulationError, match="not installed"):
        run(tmp_path, "rc", RC.format(body=GOOD))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1.25e-17: trouble with node vdd",
    "tran simulation(s) aborted",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error: no such vector v(clk_out)",
])
def test_check_log_failures(line):
    log = f"Circuit: loop\n{line}\nrun_done\n"

    with pytest.raises(SimulationError, match="ngspice printed"):
        check_log(log, "loop")


def test_check_log_passes_kit_warning():
    check_log("Warning: Model issue on line 35\nrun_done\n", "dco")
