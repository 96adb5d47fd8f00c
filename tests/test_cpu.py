"""Wall and CPU minutes by bench"""

import importlib.util
import os
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cpu_tool", ROOT / "tools" / "cpu.py")
cpu = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu)


def bench_run(spec, bench, run, log, wall, log_name="command.log", runs=None):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    command = folder / f"{log_name}.cmd"
    command.write_text("cd /project && python3 bench.py\n")
    (folder / log_name).write_text(log)
    os.utime(command, (1000.0, 1000.0))
    os.utime(folder / log_name, (1000.0 + wall, 1000.0 + wall))
    if runs is not None:
        (folder / "runs.csv").write_text("run,cpu_s,analysis_s,points,rejected,iterations\n" + runs)


class Cost(unittest.TestCase):
    def test_known_table(self):
        print("wall and CPU by bench and corner")
        with tempfile.TemporaryDirectory() as name:
            spec = Path(name) / "spec"
            bench_run(spec, "loop", "tt", "figures\nbench_cpu_s = 1200\n", 900,
                      runs="settle/settle,1000.5,990,1,0,5\nlevels,0.5,,,,\n")
            bench_run(spec, "pump", "slow_sample_1", "bench_cpu_s = 60\n", 70)
            bench_run(spec, "pump", "slow_sample_2", "bench_cpu_s = 90\n", 95)
            bench_run(Path(name) / "faults" / "lf_rp_slip" / "run" / "spec", "model", "tt", "bench_cpu_s = 300\n", 320)
            bench_run(spec, "div", "fast", "Total analysis time (seconds) = 40\nTotal analysis time (seconds) = 55\n",
                      60, log_name="div.log")
            rows, long_runs = cpu.table(cpu.bench_runs(name))
        self.assertEqual(rows, [("div", "fast", 1, 60.0, 55.0), ("lf_rp_slip:model", "tt", 1, 320.0, 300.0),
                                ("loop", "tt", 1, 900.0, 1200.0), ("pump", "slow", 2, 165.0, 150.0)])
        self.assertEqual(long_runs, [("loop", "tt", "settle/settle", 1000.5)])

    def test_run_without_cpu(self):
        with tempfile.TemporaryDirectory() as name:
            spec = Path(name) / "spec"
            bench_run(spec, "pump", "tt_sample_1", "bench_cpu_s = 60\n", 70)
            bench_run(spec, "pump", "tt_sample_2", "pump bench failed\n", 20)
            rows, _ = cpu.table(cpu.bench_runs(name))
        self.assertEqual(rows, [("pump", "tt", 2, 90.0, None)])

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaises(cpu.CostError):
                cpu.bench_runs(name)
            spec = Path(name) / "spec"
            bench_run(spec, "vco", "tt", "bench_cpu_s = 1x2\n", 10)
            with self.assertRaises(cpu.CostError):
                cpu.bench_runs(name)
        with tempfile.TemporaryDirectory() as name:
            spec = Path(name) / "spec"
            bench_run(spec, "vco", "tt", "bench_cpu_s = 12\n", 10)
            (spec / "vco" / "tt" / "command.log").unlink()
            with self.assertRaises(cpu.CostError):
                cpu.bench_runs(name)
        with tempfile.TemporaryDirectory() as name:
            spec = Path(name) / "spec"
            bench_run(spec, "loop", "tt", "bench_cpu_s = 12\n", 10, runs="settle,twelve,1,1,0,1\n")
            with self.assertRaises(cpu.CostError):
                cpu.bench_runs(name)


if __name__ == "__main__":
    unittest.main()
