#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drop_caps.py  extracted netlist without the capacitors of chosen nets
# ---------------------------------------------------------------------------
# Usage: drop_caps.py IN OUT NET [NET ...], where a net may hold shell
# wildcards (xa_xcmp_*). Every capacitor with a matching terminal is left
# out, to ground and to other nets alike.

import fnmatch
import sys


def joined_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def matches(net, patterns):
    return any(fnmatch.fnmatchcase(net.lower(), pattern.lower()) for pattern in patterns)


def main(argv):
    if len(argv) < 4:
        print("usage: drop_caps.py IN OUT NET [NET ...]", file=sys.stderr)
        return 2
    source, target, patterns = argv[1], argv[2], argv[3:]
    kept, dropped, farad, used = [], 0, 0.0, set()
    for line in joined_lines(source):
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            hits = [pattern for pattern in patterns if matches(words[1], [pattern]) or matches(words[2], [pattern])]
            if hits:
                used.update(hits)
                dropped += 1
                farad += float(words[3])
                continue
        kept.append(line)

    unused = [pattern for pattern in patterns if pattern not in used]
    if unused:
        print(f"drop_caps: no capacitor on {' '.join(unused)}", file=sys.stderr)
        return 1
    with open(target, "w") as out:
        out.write(f"* {source} without the capacitors of {' '.join(patterns)}\n")
        out.write("\n".join(kept) + "\n")
    print(f"{dropped} capacitors dropped, {farad * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
