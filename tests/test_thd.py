# ==================================================================================================
# test_thd.py: THD by FFT and the thd bench's arithmetic
# ==================================================================================================
"""Usage: python3 -m pytest tests/test_thd.py"""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fft  # noqa: E402
import thd  # noqa: E402

CASES  = os.path.join(ROOT, "tests", "cases")
PERIOD = 100e-6
K      = 15.04
H23    = 100 * np.hypot(0.005, 0.003)       # 0.583095 %


def case(name):
    return os.path.join(CASES, name)


def figures_of(name, period=PERIOD):
    return fft.record_thd(case(name), period)


# ---- known answers ---------------------------------------------------------------------------------
def test_pure_tone():
    f = figures_of("thd_pure.dat")
    assert f["thd_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["fundamental"] == pytest.approx(K * 0.08 * 0.2, rel=1e-9)


def test_second_and_third_harmonics():
    f = figures_of("thd_h23.dat")
    assert f["thd_pct"] == pytest.approx(0.583095, rel=1e-5)
    assert f["thd_pct"] == pytest.approx(H23, rel=1e-9)
    assert f["hd_pct"][:3] == pytest.approx([0.5, 0.3, 0.0], abs=1e-9)


def test_tenth_harmonic_counts_and_eleventh_does_not():
    f = figures_of("thd_h10_h11.dat")
    assert f["thd_pct"] == pytest.approx(0.2, rel=1e-9)
    assert f["hd_pct"][-1] == pytest.approx(0.2, rel=1e-9)


def test_spur_between_harmonics_is_not_counted():
    assert figures_of("thd_spur.dat")["thd_pct"] == pytest.approx(H23, rel=1e-9)


def test_inverted_tone():
    assert figures_of("thd_h23_inverted.dat")["thd_pct"] == pytest.approx(H23, rel=1e-9)
    assert thd.measure(case("thd_h23_inverted.dat"), "i_neg", PERIOD) == pytest.approx(H23, rel=1e-9)


def test_static_record_of_one_period():
    assert figures_of("thd_static_h23.dat", thd.PHASES)["thd_pct"] == pytest.approx(H23, rel=1e-9)
    assert thd.measure(case("thd_static_h23.dat"), "v_pos", thd.PHASES) == pytest.approx(H23, rel=1e-9)


def test_closing_sample_is_dropped():
    # linearize ends on the first sample of the next period; that record and the trimmed one agree
    axis, vo = fft.read_record(case("thd_h23.dat"))
    values, periods = fft.coherent(axis, vo, PERIOD)
    assert (len(vo), len(values), periods) == (129, 128, 4)
    trimmed, again = fft.coherent(axis[:-1], vo[:-1], PERIOD)
    assert again == 4 and np.array_equal(trimmed, values)


# ---- refusals --------------------------------------------------------------------------------------
@pytest.mark.parametrize("name, why", [("thd_offtone.dat", "not coherent"),
                                       ("thd_short.dat", "not a whole number")])
def test_non_coherent_record_is_refused(name, why):
    with pytest.raises(fft.ThdError, match=why):
        figures_of(name)


def test_tone_off_the_period_given_is_refused():
    axis, vo = fft.read_record(case("thd_h23.dat"))
    values, _ = fft.coherent(axis, vo, PERIOD)
    with pytest.raises(fft.ThdError, match="largest line"):
        fft.thd(values, 2)


def test_too_few_samples_a_period():
    theta = 2 * np.pi * np.arange(4 * 16) / 16
    with pytest.raises(fft.ThdError, match="harmonic 10"):
        fft.thd(np.sin(theta), 4)


def test_uneven_scale_is_refused():
    axis, vo = fft.read_record(case("thd_h23.dat"))
    axis = axis.copy()
    axis[50] += 1e-3 * (axis[1] - axis[0])
    with pytest.raises(fft.ThdError, match="equally spaced"):
        fft.coherent(axis, vo, PERIOD)


@pytest.mark.parametrize("name", ["thd_garbled.dat", "thd_empty.dat", "no_such_file.dat"])
def test_bad_file_fails_loudly(name):
    with pytest.raises(fft.ThdError):
        figures_of(name)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "fft.py"), case(name), str(PERIOD)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "ERROR" in run.stderr
    assert "thd_pct" not in run.stdout


def test_output_of_the_wrong_sign_is_refused():
    with pytest.raises(thd.BenchError, match="wrong sign"):
        thd.measure(case("thd_wrong_sign.dat"), "i_pos", PERIOD)


def test_held_input_of_the_other_sign_is_refused():
    with pytest.raises(thd.BenchError, match="not held"):
        thd.measure(case("thd_h23.dat"), "i_neg", PERIOD)


# ---- worst case ------------------------------------------------------------------------------------
def test_worst_of_two_in_both_orders():
    assert fft.worst({"pos": 0.1, "neg": 0.3}) == ("neg", 0.3)
    assert fft.worst({"neg": 0.3, "pos": 0.1}) == ("neg", 0.3)
    assert fft.worst({"pos": 0.3, "neg": 0.1}) == ("pos", 0.3)
    with pytest.raises(fft.ThdError):
        fft.worst({})


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_higher_sign_and_the_largest_gap(order):
    # the tie is largest where the transistors read below the model (i_neg: 0.01 against 0.05)
    high, low = (0.3, 0.1)[::order]
    tran = {"i_pos": high, "i_neg": low, "v_pos": low / 2, "v_neg": high / 2}
    transistor = {"i_pos": 0.12, "i_neg": 0.01, "v_pos": 0.02, "v_neg": 0.10}
    model = {"i_pos": 0.10, "i_neg": 0.05, "v_pos": 0.01, "v_neg": 0.11}
    if order < 0:
        transistor, model = model, transistor
    f = thd.summarise(tran, transistor, model)
    assert f["thd_i_pct"] == pytest.approx(0.3)
    assert f["thd_v_pct"] == pytest.approx(0.15)
    assert f["thd_static_i_pct"] == pytest.approx(max(transistor["i_pos"], transistor["i_neg"]))
    assert f["thd_static_v_pct"] == pytest.approx(max(transistor["v_pos"], transistor["v_neg"]))
    assert f["thd_tie_pct"] == pytest.approx(0.04)


# ---- decks -----------------------------------------------------------------------------------------
def test_transistor_deck_drives_the_frame():
    text = thd.deck("transistor", "v", thd.transistor_circuit("HEADER", "NETLIST"))
    lines = text.splitlines()
    assert lines[1:4] == [".include HEADER", ".include NETLIST",
                          f".include {os.path.join(ROOT, 'benches', 'frame.sp')}"]
    assert "By yin 0 V = 0.16*sin(2*pi*v(ph)/64)" in lines
    assert "Vx xin 0 0.1" in lines and "alter Vx dc = -0.1" in lines
    assert lines.count("dc Vph 0 63 1") == 2
    assert not any(ln.startswith("tran") for ln in lines)


def test_model_deck_leaves_out_the_wire_loads():
    text = thd.deck("model", "i", thd.model_circuit("HEADER", "MODEL"), "/x/rhowatt.osdi", True)
    assert "wires.sp" not in text
    assert "Risp isp_s isp 1k" in text and "Cload out 0 2p" in text
    assert "pre_osdi /x/rhowatt.osdi" in text
    assert text.count("tran 3.90625e-07 0.0006 0.0002 9.765625e-08") == 2


def test_stand_in_model_through_ngspice(tmp_path):
    # thd_standin.inc: vo = K*x*y*(1 + 0.125*x + 0.0625*y). Sine of 80 mV on x at y = +-0.2:
    # HD2 = 0.125*0.08/2 = 0.5 % over a fundamental scaled by 1 +- 0.0125. Sine of 160 mV on y at
    # x = +-0.1: HD2 = 0.0625*0.16/2 = 0.5 % over 1 +- 0.0125 as well.
    assert shutil.which("ngspice"), "ngspice is not installed"
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    expected = {"pos": 0.5 / 1.0125, "neg": 0.5 / 0.9875}
    for name in thd.INPUTS:
        circuit = thd.model_circuit(str(header), case("thd_standin.inc"))
        thd.simulate(str(tmp_path), f"thd_model_{name}", thd.deck("model", name, circuit, None, True))
        for sign, value in expected.items():
            static = tmp_path / f"static_model_{name}_{sign}.dat"
            tran = tmp_path / f"tran_{name}_{sign}.dat"
            assert thd.measure(str(static), f"{name}_{sign}", thd.PHASES) == pytest.approx(value, rel=1e-4)
            assert thd.measure(str(tran), f"{name}_{sign}", thd.PERIOD) == pytest.approx(value, rel=1e-3)


# ---- transistor transient (make thd-transient) -------------------------------------------------------
def test_transient_deck_names_its_records_apart_and_keeps_its_periods():
    import thd as bench
    text = bench.deck("transistor", "v", ["* circuit"], with_tran=True, settle=1, periods=1)
    assert "wrdata tran_transistor_v_pos.dat" in text and "wrdata tran_transistor_v_neg.dat" in text
    assert "wrdata tran_v_pos.dat" not in text
    tstop = 2 * bench.PERIOD
    assert f"tran {bench.PERIOD / bench.SAMPLES:.9g} {tstop:.9g} {bench.PERIOD:.9g}" in text
    model_text = bench.deck("model", "v", ["* circuit"], with_tran=True)
    assert "wrdata tran_v_pos.dat" in model_text


def test_transient_without_a_run_folder_fails(tmp_path):
    import thd_transient
    assert thd_transient.main(["thd_transient.py", str(tmp_path / "none"), str(tmp_path / "out")]) == 1
