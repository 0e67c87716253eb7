"""Results that the runs of one bench share within one sign-off run."""

import fcntl
import hashlib
import json
import re
from pathlib import Path

from . import readout

# Lines of a header that differ between the runs that may share: the title and the case number
VARYING = re.compile(r"(?im)^(\*.*|\s*\.param\s+case\s*=.*)$")


def key(header_text, *parts):
    """A key that two runs share exactly when their headers, apart from title and case, and parts match."""
    body = VARYING.sub("", header_text)
    return hashlib.sha256("\0".join([body, *parts]).encode()).hexdigest()[:20]


def once(folder, store_name, run_key, compute, check):
    """compute() run once for every run folder beside folder whose key matches, under a lock.

    The first run computes and stores its result as JSON; the others read it. check(result) must
    raise readout.ReadError on anything that is not a result. Returns (result, whether it was read)."""
    store = Path(folder).parent / store_name
    store.mkdir(exist_ok=True)
    path = store / f"{run_key}.json"
    with open(store / f"{run_key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                result = json.loads(path.read_text())
            except ValueError as error:
                raise readout.ReadError(f"{path} is not a stored result: {error}") from None
            check(result)
            return result, True
        result = compute()
        check(result)
        partial = path.with_suffix(".part")
        partial.write_text(json.dumps(result))
        partial.replace(path)
        return result, False
