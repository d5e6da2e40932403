"""Run folders of the trim bench, as signoff sim leaves them, for the sweep report"""

from pathlib import Path

SUPPLIES = (3.0, 3.3, 3.6)


def bench_log(untrimmed, fcode, qcode, f0s, qs, sweeps=24):
    """The lines that benches/trim_bench.py prints for one die."""
    lines = [f"f0_untrimmed_khz = {untrimmed:.3f}", f"fcode = {fcode}", f"qcode = {qcode}"]
    for supply, f0, q in zip(SUPPLIES, f0s, qs):
        lines += [f"supply {supply} V", f"f0_khz = {f0:.3f}", f"q = {q:.4f}"]
    lines += ["f0_move_over_q_pct = 0.058", "bw_move_over_f_pct = 2.498", "ap_flat_trimmed_db = 0.3047", f"sweeps = {sweeps}"]
    lines += ["tone lp at 994.6 kHz", "tone hp at 994.6 kHz"]
    lines += ["conveyor margin lp: 78 mV at xdvcc2.xstage.xmnx", "dvcc_margin_mv = 78.3"]
    lines += ["conveyor margin hp: 92 mV at xdvcc2.xstage.xmnx", "dvcc_margin_mv = 92.4"]
    return "\n".join(lines) + "\n"


TRACEBACK = (
    "f0_untrimmed_khz = 1262.004\n"
    "Traceback (most recent call last):\n"
    '  File "benches/trim_bench.py", line 24, in main\n'
    "    fcode, qcode = production_trim(macro)\n"
    "trim.search.TrimRangeError: f0 target 1e+06 lies beyond code 31 (1.00931e+06)\n"
)

# One die per run folder: nominal corners, then tt and its mismatch samples
RUNS = {
    "corners/ss_cold_temp_27": bench_log(819.7, 4, 3, (1011.2, 1012.9, 1013.5), (1.991, 1.995, 1.997)),
    "corners/ff_hot_temp_27": bench_log(1188.4, 27, 30, (986.0, 988.1, 989.0), (2.004, 2.006, 2.007)),
    "tt/tt_temp_27": bench_log(978.5, 14, 15, (992.2, 994.6, 996.2), (2.009, 2.010, 2.011)),
    "tt/tt_temp_27_sample_1": bench_log(971.5, 13, 14, (1001.4, 1004.1, 1005.7), (2.012, 2.013, 2.014)),
    "tt/tt_temp_27_sample_2": TRACEBACK,
    "tt/tt_temp_27_sample_3": bench_log(975.4, 13, 13, (1005.2, 1007.8, 1009.5), (1.7912, 1.7931, 1.7932)),
    "tt/tt_temp_27_sample_4": bench_log(969.9, 12, 14, (998.0, 999.9, 1001.1), (2.001, 2.002, 2.003)).rsplit("supply 3.6", 1)[0],
}


def write_tree(base, runs=None):
    """Write each run folder's command.log under BASE/GROUP/spec/trim; returns BASE."""
    base = Path(base)
    for name, log in (RUNS if runs is None else runs).items():
        group, run = name.split("/")
        folder = base / group / "spec" / "trim" / run
        folder.mkdir(parents=True, exist_ok=True)
        if log is not None:
            (folder / "command.log").write_text(log)
            (folder / "command.log.cmd").write_text("cd /work/main && bash -e -o pipefail -c 'python3 benches/trim_bench.py'\n")
    return base
