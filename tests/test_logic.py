# ============================================================================
# test_logic.py  output parsing of the counter's Icarus driver
# ============================================================================

import pytest

from verif import logic

FREQS = [2.051e9 - 40e6 * index for index in range(16)]
FINISH = "/work/verif/fcount_tb.sv:303: $finish called at 368648800000 (1fs)"


def bench_text(failures=0, codes=None, skip=None, done=True):
    codes = codes or [round(value / 2.5e6) for value in FREQS]
    lines = [f"FAIL code at 10.000 ns: detail {n}" for n in range(min(failures, 20))]
    for index, code in enumerate(codes):
        if index != skip:
            lines += [f"frame ccode={index} code={code}", f"step ccode={index} code={code} valid=1"]
    lines.append(f"summary failures={failures}")
    lines += ["done", FINISH] if done else []
    return "\n".join(lines) + "\n"


RESET = "codes unknown_dut=818 low_dut=818 valid=11\nsummary unknown_outputs=0 samples=385\ndone\n"


# ---------------------------------------------------------------- known answers
def test_clean_bench():
    figures = logic.parse_bench(bench_text(), FREQS)
    assert figures["failures"] == 0
    assert figures["code_error_lsb"] == pytest.approx(0.4)


def test_failures_counted_past_the_printed_ones():
    assert logic.parse_bench(bench_text(failures=57), FREQS)["failures"] == 57


def test_unknown_code_is_full_scale():
    codes = [round(value / 2.5e6) for value in FREQS]
    codes[3] = "x"
    assert logic.parse_bench(bench_text(codes=codes), FREQS)["code_error_lsb"] == 1024


def test_reset_known_answer():
    assert logic.parse_reset(RESET) == {"unknown_outputs": 0}
    text = "unknown low_dut bit 3 at 51.000 ns\n" + RESET.replace("=0 ", "=1 ")
    assert logic.parse_reset(text) == {"unknown_outputs": 1}


def test_stimulus_in_khz(tmp_path):
    path = logic.write_stimulus(FREQS, tmp_path)
    assert path.read_text().split()[:2] == ["001f4bb8", "001eaf78"]


# ---------------------------------------------------------------- bad output
@pytest.mark.parametrize("text", [
    "",
    bench_text(done=False),
    bench_text(skip=7),
    bench_text().replace("summary failures=0\n", ""),
    bench_text().replace("code=820", "code=8#0"),
    bench_text().replace("step ccode=2", "step ccode=22"),
    bench_text() + "WARNING: $readmemh: Not enough words in the file\n",
    bench_text(failures=3).replace("FAIL code at 10.000 ns: detail 2\n", ""),
    bench_text() + "summary failures=0\ndone\n",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text, FREQS)


@pytest.mark.parametrize("text", [
    "",
    RESET.replace("done\n", ""),
    RESET.replace("=0 ", "=2 "),
    RESET.replace("samples=385", "samples=0"),
    "garbage\n" + RESET,
])
def test_bad_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


# ---------------------------------------------------------------- driver
def test_driver_prints_no_figure_on_garbled_output(tmp_path, monkeypatch, capsys):
    freqs = tmp_path / "freqs.txt"
    freqs.write_text("\n".join(str(value / 1e6) for value in FREQS))
    monkeypatch.setattr(logic, "simulate", lambda work, rtl: (bench_text()[:200], RESET))
    assert logic.main(["--freqs", str(freqs), "--work", str(tmp_path / "work")]) != 0
    assert "=" not in capsys.readouterr().out


def test_driver_fails_on_unknown_outputs(tmp_path, monkeypatch, capsys):
    freqs = tmp_path / "freqs.txt"
    freqs.write_text("\n".join(str(value / 1e6) for value in FREQS))
    text = "unknown unknown_dut bit 11 at 51.000 ns\n" + RESET.replace("=0 ", "=1 ")
    monkeypatch.setattr(logic, "simulate", lambda work, rtl: (bench_text(), text))
    assert logic.main(["--freqs", str(freqs), "--work", str(tmp_path / "work")]) == 1
    assert "unknown_outputs = 1" in capsys.readouterr().out


def test_driver_needs_sixteen_frequencies(tmp_path, capsys):
    freqs = tmp_path / "freqs.txt"
    freqs.write_text("2051.3\n1998.7\n")
    assert logic.main(["--freqs", str(freqs), "--work", str(tmp_path / "work")]) != 0
    assert capsys.readouterr().out == ""
