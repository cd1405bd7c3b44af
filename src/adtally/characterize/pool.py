"""Worker pool for ngspice decks"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
import queue
import threading

from adtally import ngspice


@dataclass
class Deck:
    name: str           # cell/corner/arc, also the name a failure is reported under
    text: str
    netlist: str
    corner: ngspice.Corner
    needed: tuple = ()


@dataclass
class Tally:
    decks: int = 0
    runs: int = 0       # transient or operating-point analyses
    cpu: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, runs, cpu):
        with self.lock:
            self.decks += 1
            self.runs += runs
            self.cpu += cpu


class Pool:
    """Runs decks on `workers` threads, each with its own folder and one ngspice at a time"""

    def __init__(self, folder, workers):
        if workers < 1:
            raise ValueError(f"a pool needs at least one worker, not {workers}")
        self.folders = queue.Queue()
        for number in range(workers):
            self.folders.put(folder / f"worker{number}")
        self.executor = ThreadPoolExecutor(max_workers=workers)

    def _one(self, deck, tally):
        folder = self.folders.get()
        try:
            usage = []
            figures = ngspice.run(folder, deck.text, deck.corner, deck.netlist, deck.needed,
                                  title=deck.name, usage=usage)
        except ngspice.SpiceError as error:
            raise ngspice.SpiceError(f"{deck.name}: {error}") from None
        finally:
            self.folders.put(folder)
        runs = deck.text.count("\ntran ") + deck.text.count("\nop\n")
        tally.add(runs, sum(usage))
        print(f"    {deck.name}: {runs} runs, {sum(usage):.1f} s CPU", flush=True)
        return figures

    def run(self, decks, tally):
        """Figures of each deck, in the order given; the first failure stops the batch"""
        futures = [self.executor.submit(self._one, deck, tally) for deck in decks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)
