"""Progress lines and a parallel map over names, shared by the commands and the reports."""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor


def progress(msg: str) -> None:
    print(f"[adept-slice {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


def parallel(fn, names: list[str], what: str, jobs: int):
    """Run fn over names on `jobs` workers (the checks are subprocess-bound), reporting each end."""
    out = {}
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {n: ex.submit(fn, n) for n in names}
        for i, n in enumerate(names, 1):
            out[n] = futs[n].result()
            r = out[n]
            status = "" if not hasattr(r, "ok") else ("ok" if r.ok else "FAIL")
            progress(f"{what} {n}: {status} {getattr(r, 'detail', '')} ({i}/{len(names)}, {time.time() - t0:.0f} s)")
    return out
