import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_printed(output, wanted, error):
    """Every `name = number` line of a run; a wanted figure missing, repeated or not finite raises `error`."""
    found = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", output, re.M):
        if name in found:
            raise error(f"the bench prints {name} twice")
        found[name] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise error(f"the bench does not print {', '.join(missing)}")
    bad = [name for name in wanted if not math.isfinite(found[name])]
    if bad:
        raise error(f"the bench prints {', '.join(bad)} as not finite")
    return found
