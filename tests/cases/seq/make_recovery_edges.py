# ==============================================================================================
# make_recovery_edges.py: writes recovery_edges.txt from a seq_tb run
# ==============================================================================================
# Usage: python3 tests/cases/seq/make_recovery_edges.py RUN_FOLDER/seq_tb.dat > recovery_edges.txt

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from meas.common import read_wrdata  # noqa: E402
from meas.seqcheck import crossings  # noqa: E402

# ---- seq_tb.dat's vectors, in the bench's wrdata order ---------------------------------------
COLUMNS = ("pd", "rst", "ovl", "out", "vdd", "vdd18", "arec", "loff", "ovh", "ovs", "ref")
EDGES   = ("pd", "rst", "ovl", "arec", "loff", "ovh", "ovs", "ref")


def main(path: str) -> None:
    t, vectors = read_wrdata(path, nvec=len(COLUMNS))
    v = dict(zip(COLUMNS, vectors))
    level = 0.5 * float(v["vdd18"][-1])
    print("# seq_tb at typ: crossing times of VDD18/2, s, and the level after each (1 = high)")
    print("# written by tests/cases/seq/make_recovery_edges.py from the run's seq_tb.dat")
    print("# signal  time  level")
    for name in EDGES:
        for time, direction in crossings(t, v[name], level):
            print(f"{name:<5} {time:.12e} {1 if direction > 0 else 0}")


if __name__ == "__main__":
    main(sys.argv[1])
