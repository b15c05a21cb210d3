"""The model-against-bench table reads the bench outputs it is given and refuses incomplete ones."""
import numpy as np
import pytest

from clockgen import eqpredict


SPREAD = """# run off: periods 198.62 196.89 192.44 198.30 201.98 ps
# run on: coarse spread by update 8.58 6.96 2.99 ps
spread_ps = 1.42293
"""

DVVC = "dvvc_gain_mv_per_ps = 11.2665\n" + "".join(f"dvvc{j}_offset_ps = {0.1 * j}\n" for j in range(5))


def write(tmp_path, spread=SPREAD, dvvc=DVVC):
    matrix = tmp_path / "matrix.txt"
    matrix.write_text("# written for the test\n" + "\n".join(" ".join("-0.1" if i == j else "0" for j in range(5))
                                                               for i in range(5)) + "\n")
    (tmp_path / "spread.log").write_text(spread)
    (tmp_path / "dvvc.log").write_text(dvvc)
    return ["--spread", str(tmp_path / "spread.log"), "--dvvc", str(tmp_path / "dvvc.log"),
            "--matrix", str(matrix), "--alpha-beta", "0.8", "--lag-ns", "0.8"]


def test_reads_the_bench_outputs(tmp_path):
    write(tmp_path)
    base, updates, fine = eqpredict.read_spread(tmp_path / "spread.log")
    gain, offsets = eqpredict.read_dvvc(tmp_path / "dvvc.log")
    assert base == [198.62, 196.89, 192.44, 198.30, 201.98]
    assert updates == [8.58, 6.96, 2.99]
    assert fine == pytest.approx(1.42293)
    assert gain == pytest.approx(11.2665)
    assert offsets == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])


def test_prints_one_row_an_update(tmp_path, capsys):
    assert eqpredict.main(write(tmp_path)) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line and line[0] == " "]
    assert len(rows) == 3
    first = rows[0].split()
    # before any update the model's spread is the base periods' peak-to-peak
    assert float(first[2]) == pytest.approx(np.ptp([198.62, 196.89, 192.44, 198.30, 201.98]), abs=0.01)


def test_refuses_a_missing_dvvc_offset(tmp_path):
    assert eqpredict.main(write(tmp_path, dvvc=DVVC.replace("dvvc3_offset_ps", "dvvc3_other"))) == 1


def test_refuses_a_spread_log_without_the_off_run(tmp_path):
    assert eqpredict.main(write(tmp_path, spread=SPREAD.splitlines(True)[1] + "spread_ps = 1\n")) == 1
