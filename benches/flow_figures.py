import re
import sys
from pathlib import Path

ROUTING_START = re.compile(r"^\[INFO DRT-0194\] Start detail routing\.\s*$", re.MULTILINE)
ITERATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ROUTING_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.MULTILINE)


# the flow routes again after antenna repair, so only the last run counts
def route_violations(log_text):
    starts = list(ROUTING_START.finditer(log_text))
    if not starts:
        raise ValueError("no detailed routing run in the log")
    last_run = log_text[starts[-1].end():]
    done = ROUTING_DONE.search(last_run)
    if not done:
        raise ValueError("the last detailed routing run did not complete")
    counts = ITERATION_COUNT.findall(last_run, 0, done.start())
    if not counts:
        raise ValueError("the last detailed routing run reported no violation count")
    return int(counts[-1])


FIGURES = {"route_violations": route_violations}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in FIGURES:
        raise SystemExit(f"usage: flow_figures.py {{{','.join(FIGURES)}}} LOG")
    name, path = arguments
    try:
        value = FIGURES[name](Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SystemExit(f"flow_figures.py: {name} from {path}: {error}")
    print(value)


if __name__ == "__main__":
    main(sys.argv[1:])
