import concurrent.futures
import multiprocessing

import pytest


class Decks:
    """Spawned processes for the simulations of the tests, one deck each.

    libngspice loads every further deck of a process more slowly, so no
    process loads a second one. A shared process is kept for the session
    under its deck, (cell, corner) of the 0.5 fF bench, so that the next
    test of that deck finds it loaded. Its functions must render exactly
    that deck.
    """

    def __init__(self):
        self.context = multiprocessing.get_context("spawn")
        self.kept = {}

    def shared(self, deck, function, *args):
        if deck not in self.kept:
            self.kept[deck] = concurrent.futures.ProcessPoolExecutor(1, mp_context=self.context)
        return self.kept[deck].submit(function, *args)

    def fresh(self, function, *args):
        # the process ends once its call returns
        pool = concurrent.futures.ProcessPoolExecutor(1, mp_context=self.context)
        future = pool.submit(function, *args)
        pool.shutdown(wait=False)
        return future

    def close(self):
        for pool in self.kept.values():
            pool.shutdown(cancel_futures=True)


@pytest.fixture(scope="session")
def decks():
    found = Decks()
    yield found
    found.close()
