import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NODES = [("inp", "inn"), ("n2p", "n2n"), ("n3p", "n3n"), ("n4p", "n4n"), ("outp", "outn"),
         ("r1p", "r1n"), ("r2p", "r2n"), ("r3p", "r3n"), ("r4p", "r4n")]


def wire_capacitance(path):
    """Total extracted wire capacitance of each net and between each pair of nets, in fF."""
    total, pair = defaultdict(float), defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC" and words[0][1:2].lower() == "w":
            value = float(words[3]) * 1e15
            for net in words[1:3]:
                total[net] += value
            pair[frozenset(words[1:3])] += value
    if not total:
        raise SystemExit(f"{path} holds no wire capacitance")
    return total, pair


if __name__ == "__main__":
    total, pair = wire_capacitance(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/extracted/lpf_core.spice")
    print(f"{'node':10} {'p side fF':>10} {'n side fF':>10} {'p to n fF':>10}")
    for p_net, n_net in NODES:
        print(f"{p_net + '/' + n_net:10} {total[p_net]:10.1f} {total[n_net]:10.1f} {pair[frozenset((p_net, n_net))]:10.1f}")
