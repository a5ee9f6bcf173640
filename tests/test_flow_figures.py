import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.tcl"


def read(report, names):
    script = f"""
source {{{FIGURES}}}
if {{[catch {{read_figures {{{report}}} {{{' '.join(names)}}}}} result]}} {{
  puts stderr $result
  exit 1
}}
puts $result
"""
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)


def test_known_report(tmp_path):
    report = tmp_path / "slow.txt"
    report.write_text("setup_slack_ns = -0.114\nhold_slack_ns = 1.67e-1\nslew_violations = 0\n")
    run = read(report, ["setup_slack_ns", "hold_slack_ns", "slew_violations"])
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["setup_slack_ns", "-0.114", "hold_slack_ns", "1.67e-1", "slew_violations", "0"]


def test_missing_report(tmp_path):
    run = read(tmp_path / "absent.txt", ["setup_slack_ns"])
    assert run.returncode == 1
    assert "report missing" in run.stderr


def test_missing_line(tmp_path):
    report = tmp_path / "fast.txt"
    report.write_text("setup_slack_ns = 1.0\n")
    run = read(report, ["setup_slack_ns", "hold_slack_ns"])
    assert run.returncode == 1
    assert "no line for hold_slack_ns" in run.stderr


@pytest.mark.parametrize("value", ["", "inf", "nan", "-1.0.2", "0.5 ns", "INF"])
def test_garbled_value(tmp_path, value):
    report = tmp_path / "power.txt"
    report.write_text(f"power_mw = {value}\n")
    run = read(report, ["power_mw"])
    assert run.returncode == 1
    assert "power_mw" in run.stderr


def test_repeated_line(tmp_path):
    report = tmp_path / "layout.txt"
    report.write_text("drc_violations = 0\ndrc_violations = 3\n")
    run = read(report, ["drc_violations"])
    assert run.returncode == 1
    assert "given twice" in run.stderr


def test_truncated_report(tmp_path):
    report = tmp_path / "slow.txt"
    report.write_bytes(b"setup_slack_ns = -0.1\nhold_sl")
    run = read(report, ["setup_slack_ns", "hold_slack_ns"])
    assert run.returncode == 1


def call(command, *arguments):
    quoted = " ".join("{" + str(argument) + "}" for argument in arguments)
    script = f"""
source {{{FIGURES}}}
if {{[catch {{{command} {quoted}}} result]}} {{
  puts stderr $result
  exit 1
}}
puts $result
"""
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)


def activity(path, scope="top/dut"):
    script = f"""
source {{{FIGURES}}}
set result [read_vcd_activity {{{path}}} {{{scope}}}]
puts "window [dict get $result start] [dict get $result end]"
dict for {{name values}} [dict get $result bits] {{
  puts "$name [join $values]"
}}
"""
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stderr
    result = {}
    for line in run.stdout.splitlines():
        name, first, second = line.split()
        result[name] = (float(first), float(second))
    return result


HEADER = """$timescale 1ns $end
$scope module top $end
$var reg 1 ! ck $end
$scope module dut $end
$var wire 1 ! ck $end
$var reg 2 " count [1:0] $end
$var reg 2 # rise [0:1] $end
$var wire 1 $ enable $end
$var integer 32 % cycles $end
$scope module sync $end
$var reg 1 & stage $end
$upscope $end
$upscope $end
$var reg 1 ' outside $end
$upscope $end
$enddefinitions $end
"""


def known_vcd(tmp_path, tail=""):
    lines = [HEADER, "#100", "$dumpvars", "0!", "b00 \"", "b00 #", "0$", "b0 %", "0&", "0'", "$end"]
    # ck: 5 ns high, 5 ns low, 20 transitions in 100 ns
    for k in range(1, 21):
        lines += [f"#{100 + 5 * k}", f"{k % 2}!"]
        if k == 2:
            lines += ["b01 \"", "b01 #", "1$"]
        if k == 4:
            lines += ["b00 \"", "x&"]
        if k == 6:
            lines += ["b01 \"", "b11 #", "0$", "1&"]
        if k == 8:
            lines += ["b11 \"", "1'"]
    path = tmp_path / "known.vcd"
    path.write_text("\n".join(lines) + "\n" + tail)
    return path


def test_vcd_known_activity(tmp_path):
    result = activity(known_vcd(tmp_path))
    assert result["window"] == pytest.approx((100e-9, 200e-9))
    window = 100e-9
    assert result["ck"] == pytest.approx((20 / window, 0.5))
    # count: 00 01 00 01 11 at 110, 120, 130, 140 ns
    assert result["count[0]"] == pytest.approx((3 / window, 0.8))
    assert result["count[1]"] == pytest.approx((1 / window, 0.6))
    # rise [0:1]: the first character is bit 0
    assert result["rise[1]"] == pytest.approx((1 / window, 0.9))
    assert result["rise[0]"] == pytest.approx((1 / window, 0.7))
    assert result["enable"] == pytest.approx((2 / window, 0.2))
    # 0 to x to 1 counts as one transition, and x is never high
    assert result["sync.stage"] == pytest.approx((1 / window, 0.7))
    assert "outside" not in result and "cycles" not in result


def test_vcd_scope_above(tmp_path):
    result = activity(known_vcd(tmp_path), "top")
    assert result["ck"] == pytest.approx((20 / 100e-9, 0.5))
    assert result["dut.ck"] == result["ck"]
    assert result["outside"] == pytest.approx((1 / 100e-9, 0.6))


def test_vcd_dumpoff_ends_window(tmp_path):
    tail = "#250\n$dumpoff\nx!\nbxx \"\n$end\n#400\n"
    result = activity(known_vcd(tmp_path, tail))
    assert result["window"] == pytest.approx((100e-9, 250e-9))
    assert result["ck"] == pytest.approx((20 / 150e-9, 50 / 150))


def test_vcd_timescale(tmp_path):
    path = known_vcd(tmp_path)
    path.write_text(path.read_text().replace("$timescale 1ns $end", "$timescale 10 ps $end"))
    result = activity(path)
    assert result["window"] == pytest.approx((1e-9, 2e-9))
    assert result["ck"] == pytest.approx((20 / 1e-9, 0.5))


def test_vcd_missing(tmp_path):
    run = call("read_vcd_activity", tmp_path / "absent.vcd", "top/dut")
    assert run.returncode == 1
    assert "VCD missing" in run.stderr


def test_vcd_empty(tmp_path):
    path = tmp_path / "empty.vcd"
    path.write_text("")
    run = call("read_vcd_activity", path, "top/dut")
    assert run.returncode == 1
    assert "VCD empty" in run.stderr


@pytest.mark.parametrize("old, new, message", [
    ("$enddefinitions $end", "", "in the header"),
    ("$timescale 1ns $end", "", "no timescale"),
    ("$timescale 1ns $end", "$timescale 3 weeks $end", "bad timescale"),
    ("#150\n", "#15x\n", "bad time"),
    ("#150\n", "#90\n", "bad time"),
    ("b11 \"", "b111 \"", "wider"),
    ("b11 \"", "b12 \"", "bad vector"),
    ("1'", "q'", "unexpected q'"),
    ("[1:0]", "[2:0]", "bad range"),
    ("$var wire 1 $ enable $end", "$var wire 1 $ enable", "bad $var"),
])
def test_vcd_garbled(tmp_path, old, new, message):
    path = known_vcd(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    run = call("read_vcd_activity", path, "top/dut")
    assert run.returncode == 1
    assert message in run.stderr


def test_vcd_truncated(tmp_path):
    path = known_vcd(tmp_path)
    path.write_text(path.read_text()[:len(HEADER) - 40])
    run = call("read_vcd_activity", path, "top/dut")
    assert run.returncode == 1


def test_vcd_no_scope(tmp_path):
    run = call("read_vcd_activity", known_vcd(tmp_path), "top/absent")
    assert run.returncode == 1
    assert "no signal under top/absent" in run.stderr


def test_vcd_no_window(tmp_path):
    path = tmp_path / "instant.vcd"
    path.write_text(HEADER + "#100\n$dumpvars\n0!\n$end\n")
    run = call("read_vcd_activity", path, "top/dut")
    assert run.returncode == 1
    assert "no window" in run.stderr


TRANSCRIPT = """VCD info: dumpfile lock_n16.vcd opened for output.
dump_start_us = 14.4300
PASS lock_n16: lock 1 after 14.33 us, state 5
END cases 1 failures 0
"""


def case(tmp_path, text, name="lock_n16"):
    path = tmp_path / "bench.log"
    path.write_text(text)
    return call("read_case", path, name)


def test_case_passed(tmp_path):
    run = case(tmp_path, TRANSCRIPT)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("old, new, message", [
    ("PASS lock_n16:", "FAIL lock_n16:", "FAIL lock_n16"),
    ("PASS lock_n16:", "PASS lock_n18:", "0 PASS lines"),
    ("END cases 1 failures 0", "END cases 1 failures 1", "1 failures"),
    ("END cases 1 failures 0\n", "", "no single END"),
    ("END cases 1 failures 0", "END cases 1 failures 0\nEND cases 1 failures 0", "no single END"),
    ("PASS lock_n16: lock", "PASS lock_n16: a\nPASS lock_n16: lock", "2 PASS lines"),
])
def test_case_refused(tmp_path, old, new, message):
    run = case(tmp_path, TRANSCRIPT.replace(old, new))
    assert run.returncode == 1
    assert message in run.stderr


def test_case_other_name(tmp_path):
    run = case(tmp_path, TRANSCRIPT, "lock_n1")
    assert run.returncode == 1


def test_case_missing(tmp_path):
    run = call("read_case", tmp_path / "absent.log", "lock_n16")
    assert run.returncode == 1
    assert "transcript missing" in run.stderr
