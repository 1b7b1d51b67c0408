"""Run independent tasks on worker threads (each task drives its own ngspice processes)."""
import os
import time
from concurrent.futures import ThreadPoolExecutor


def default_jobs():
    return int(os.environ.get('SENSOR_JOBS', os.cpu_count() or 1))


def run_all(fn, tasks, jobs, label=''):
    """fn(task) for every task, in order of the tasks; prints one progress line per task."""
    t0 = time.time()
    out = [None] * len(tasks)

    def one(i):
        out[i] = fn(tasks[i])
        print('  %s %d/%d %s (%.0f s)' % (label, i + 1, len(tasks), tasks[i], time.time() - t0),
              flush=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        list(ex.map(one, range(len(tasks))))
    return out
