import gzip
import sys
import time

from liberty.parser import parse_liberty


def peak_kilobytes():
    with open("/proc/self/status") as stream:
        for line in stream:
            if line.startswith("VmHWM:"):
                return int(line.split()[1])
    return -1


for path in sys.argv[1:]:
    start = time.perf_counter()
    if path.endswith(".gz"):
        with gzip.open(path, "rt", encoding="latin-1", newline="") as stream:
            text = stream.read()
    else:
        with open(path, encoding="latin-1", newline="") as stream:
            text = stream.read()
    library = parse_liberty(text)
    seconds = time.perf_counter() - start
    cells = len(library.get_groups("cell"))
    print(f"bench: time {path} {seconds:.6f} {cells}", flush=True)
    del text, library

print(f"bench: peak {peak_kilobytes()}")
