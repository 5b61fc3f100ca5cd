"""Worker processes, one libngspice each, fed one item at a time."""

import ctypes
import multiprocessing
import signal
import traceback
from collections import deque
from multiprocessing.connection import wait

PR_SET_PDEATHSIG = 1


class WorkerLost(Exception):
    """A worker process ended while it held an item."""


class Fatal(Exception):
    """An error that no later item of the run can get past, such as a deck that does not load."""


class RunAborted(Exception):
    """A worker reported a Fatal error; the run stops."""


def die_with_parent():
    # a worker left behind by a killed parent would run on and write into a closed pipe
    try:
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
    except (OSError, AttributeError):
        pass


def serve(start, work, number, connection):
    die_with_parent()
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        start(number)
        while True:
            message = connection.recv()
            if message is None:
                return
            index, item = message
            try:
                connection.send(("done", index, work(item)))
            except Fatal as exc:
                connection.send(("fatal", index, str(exc)))
                return
            except Exception as exc:
                connection.send(("fatal", index, f"{type(exc).__name__}: {exc}\n{traceback.format_exc()}"))
                return
    except (EOFError, BrokenPipeError, ConnectionResetError, KeyboardInterrupt):
        return


class Worker:
    def __init__(self, context, start, work, number):
        self.number = number
        self.connection, child = context.Pipe()
        self.process = context.Process(target=serve, args=(start, work, number, child), daemon=True)
        self.process.start()
        child.close()
        self.held = None            # (index, item) in flight
        self.group = None

    def give(self, index, item):
        self.held = (index, item)
        self.connection.send((index, item))

    def stop(self):
        try:
            self.connection.send(None)
        except (BrokenPipeError, OSError):
            pass

    def kill(self):
        if self.process.is_alive():
            self.process.terminate()
        self.process.join()
        self.connection.close()


def run(items, start, work, jobs=1, on_outcome=None, name=str, group=None):
    """Outcomes of work(item) in item order, on `jobs` processes.

    start(number) runs once in each new worker. A worker serves items of one
    group for its life (one deck). When its group has no item left it ends,
    and a fresh process takes the group with the most items waiting for each
    of its workers. A worker that dies while it holds an item raises
    WorkerLost naming the item; a Fatal error in a worker raises RunAborted.
    Both stop every worker at once. on_outcome(outcome) is called in the
    parent as each item ends, before any later failure, so what it stores is
    kept.
    """
    with Pool(start, work, jobs, name, group) as pool:
        return pool.run(items, on_outcome)


class Pool:
    """Workers kept from one run to the next, each still serving the group that it served.

    A run hands a group's items to the workers left idle on that group
    before it starts new ones, so a batch run after the one before it loads
    no deck again. A worker left idle on another group ends when a run needs
    its place. A failure stops every worker, and the pool starts afresh.
    """

    def __init__(self, start, work, jobs=1, name=str, group=None):
        self.start = start
        self.work = work
        self.jobs = jobs
        self.name = name
        self.group = group or (lambda item: None)
        self.context = multiprocessing.get_context("spawn")
        self.workers = []
        self.idle = []
        self.numbers = iter(range(1, 1_000_000))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        for worker in self.idle:
            worker.stop()
        for worker in self.workers:
            if worker in self.idle:
                worker.process.join(timeout=10)
            worker.kill()
        self.workers, self.idle = [], []

    def run(self, items, on_outcome=None):
        """Outcomes of work(item) in item order, as the module's run gives them."""
        items = list(items)
        waiting = {}
        for index, item in enumerate(items):
            waiting.setdefault(self.group(item), deque()).append((index, item))
        outcomes = [None] * len(items)
        busy = []

        def hire():
            """A worker on the group that is shortest of workers, an idle one of that group first."""
            serving = {}
            for worker in busy:
                serving[worker.group] = serving.get(worker.group, 0) + 1
            chosen = max((key for key, queue in waiting.items() if queue),
                         key=lambda key: len(waiting[key]) / (1 + serving.get(key, 0)))
            worker = next((worker for worker in self.idle if worker.group == chosen), None)
            if worker is None:
                if self.idle and len(busy) + len(self.idle) >= self.jobs:
                    retire(self.idle[0])
                worker = Worker(self.context, self.start, self.work, next(self.numbers))
                worker.group = chosen
                self.workers.append(worker)
            else:
                self.idle.remove(worker)
            busy.append(worker)
            hand(worker)

        def retire(worker):
            worker.stop()
            worker.process.join()
            if worker in self.idle:
                self.idle.remove(worker)
            self.workers.remove(worker)
            worker.kill()

        def hand(worker):
            index, item = waiting[worker.group].popleft()
            try:
                worker.give(index, item)
            except (BrokenPipeError, OSError):
                raise WorkerLost(f"worker w{worker.number:02d} ended before it took {self.name(item)}")

        def left():
            return any(waiting.values())

        try:
            while len(busy) < self.jobs and left():
                hire()
            while busy:
                ready = wait([worker.connection for worker in busy] + [worker.process.sentinel for worker in busy])
                for worker in list(busy):
                    if worker.connection not in ready and worker.process.sentinel not in ready:
                        continue
                    message = receive(worker)
                    index, item = worker.held
                    if message is None:
                        code = worker.process.exitcode
                        raise WorkerLost(f"worker w{worker.number:02d} ended (exit code {code}) while it held "
                                         f"{self.name(item)}; the cache keeps every item finished before it")
                    kind, _, payload = message
                    if kind == "fatal":
                        raise RunAborted(f"{self.name(item)}: {payload}")
                    outcomes[index] = payload
                    worker.held = None
                    if on_outcome:
                        on_outcome(payload)
                    if waiting[worker.group]:
                        hand(worker)
                        continue
                    busy.remove(worker)
                    if left():
                        retire(worker)
                        hire()
                    else:
                        self.idle.append(worker)
        except BaseException:
            for worker in self.workers:
                worker.kill()
            self.workers, self.idle = [], []
            raise
        return outcomes


def receive(worker):
    """The worker's next message, or None when it has gone without one."""
    try:
        if worker.connection.poll():
            return worker.connection.recv()
    except (EOFError, OSError):
        return None
    return None
