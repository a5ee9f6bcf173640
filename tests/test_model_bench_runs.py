import sys
import threading
from concurrent.futures import Future
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def ended(value):
    future = Future()
    future.set_result((value, [f"log of {value}"]))
    return future


# WAITING FOR RUNS

def test_settle_gives_the_named_results_in_the_order_asked():
    runs = {"kicks": ended(1.0), "latency": ended(2.0), "cold0": Future()}
    assert [value for value, _ in model_bench.settle(runs, ["latency", "kicks"])] == [2.0, 1.0]


def test_settle_waits_for_a_run_still_going():
    runs = {"kicks": Future(), "latency": ended(2.0)}
    timer = threading.Timer(0.05, runs["kicks"].set_result, [(1.0, [])])
    timer.start()
    assert [value for value, _ in model_bench.settle(runs, ["kicks", "latency"])] == [1.0, 2.0]
    timer.join()


def test_settle_raises_a_failure_before_the_runs_it_waits_for_end():
    runs = {"kicks": Future(), "cold1": Future()}
    runs["cold1"].set_exception(MeasureError("cold start cold1 printed no end time"))
    with pytest.raises(MeasureError, match="cold1"):
        model_bench.settle(runs, ["kicks"])


def test_logged_keeps_the_lines_of_its_run():
    value, lines = model_bench.logged(lambda first, log: log(f"got {first}") or first * 2, 21)
    assert value == 42 and lines == ["got 21"]


# TOOLS SIDE BY SIDE

def python(tmp_path, name, code):
    return [sys.executable, "-c", code], tmp_path / f"{name}.log", name


def test_run_tool_counts_the_cpu_of_its_own_child_alone(tmp_path):
    flag = tmp_path / "busy_done"
    results = {}
    idle = threading.Thread(target=lambda: results.setdefault("idle", loop.run_tool(*python(
        tmp_path, "idle", f"import os, time\nwhile not os.path.exists({str(flag)!r}): time.sleep(0.01)"))))
    idle.start()
    results["busy"] = loop.run_tool(*python(tmp_path, "busy", "print(sum(range(20_000_000)))"))
    flag.touch()
    idle.join()
    busy_cpu, idle_cpu = results["busy"][1], results["idle"][1]
    assert results["busy"][0].strip() == str(sum(range(20_000_000)))
    assert busy_cpu > 0.2
    assert idle_cpu < busy_cpu / 2


def test_stop_tools_kills_the_running_tool_and_refuses_the_next(tmp_path):
    errors = []

    def run():
        try:
            loop.run_tool(*python(tmp_path, "long", "import time\ntime.sleep(60)"))
        except loop.SimulationError as error:
            errors.append(str(error))

    thread = threading.Thread(target=run)
    thread.start()
    try:
        for _ in range(500):
            if loop.RUNNING:
                break
            threading.Event().wait(0.01)
        assert loop.RUNNING
        loop.stop_tools()
        thread.join(timeout=10)
        assert not thread.is_alive()
        assert len(errors) == 1 and "exit -9" in errors[0]
        with pytest.raises(loop.SimulationError, match="not started"):
            loop.run_tool(*python(tmp_path, "next", "pass"))
    finally:
        loop.STOPPED.clear()
