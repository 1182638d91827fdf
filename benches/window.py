"""Detection window of the trimmed macro, the first and last photon arrivals that read 1."""
from gated import BREAKDOWN, CLK_FALL, BenchError, Gate, Sequence, decision_bounce, read_bits

OVERVOLTAGES = (0.5, 1.5)
RESOLUTION = 0.05

# Arrival brackets in ns from RST rising. At 0 the anode still sits at AVDD, and by the end of the reset
# pulse it has settled on TEST (the quench bench gives at most 1.5 ns). At 8 ns the avalanche has 2 ns to
# lift the anode before the strobe, twice what the delay bench gives it, and at 12 ns the latch has
# decided (CLK to OUT is at most 1.2 ns).
BRACKETS = {"earliest": (0.0, 2.5), "latest": (8.0, 12.0)}
EDGES = ("earliest", "latest")

# The latest bracket puts triggers after the strobe, which the stimulus allows only when asked.
TRIGGER_END = CLK_FALL


class EdgeSearch:
    """Arrival time where the bit changes, by bisection on a grid of the resolution.

    The bracket's ends are taken to read opposite bits, so they cost no gate unless the bisection ends
    next to one. That end is then tested, and a bracket in which the bit does not change fails. The
    result is the tested arrival next to the edge that reads 1.
    """

    def __init__(self, low, high, rising, resolution=RESOLUTION):
        steps = (high - low) / resolution
        if round(steps) < 1 or abs(steps - round(steps)) > 1e-6:
            raise BenchError(f"{low} to {high} ns is not a whole number of {resolution} ns steps")
        self.start = low
        self.resolution = resolution
        self.rising = rising
        self.low, self.high = 0, round(steps)
        self.low_tested = self.high_tested = False
        self.result = None

    def time(self, step):
        return self.start + step * self.resolution

    def next_time(self):
        if self.result is not None:
            return None
        if self.high - self.low > 1:
            return self.time((self.low + self.high) // 2)
        if not self.high_tested:
            return self.time(self.high)
        return self.time(self.low)

    def record(self, time, bit):
        if bit not in (0, 1):
            raise BenchError(f"bit {bit} is neither 0 nor 1")
        if self.result is not None:
            raise BenchError("the search has already ended")
        step = round((time - self.start) / self.resolution)
        if abs(self.time(step) - time) > 1e-6 * self.resolution or not self.low <= step <= self.high:
            raise BenchError(f"arrival {time} ns was not asked for")
        before = bit == (0 if self.rising else 1)

        if step == self.low:
            self.low_tested = True
            if not before:
                raise BenchError(f"the bit does not change between {self.time(self.low):.3f} and "
                                 f"{self.time(self.high):.3f} ns, it reads {bit} at both")
        elif step == self.high:
            self.high_tested = True
            if before:
                raise BenchError(f"the bit does not change between {self.time(self.low):.3f} and "
                                 f"{self.time(self.high):.3f} ns, it reads {bit} at both")
        elif before:
            self.low, self.low_tested = step, True
        else:
            self.high, self.high_tested = step, True

        if self.high - self.low == 1 and self.low_tested and self.high_tested:
            self.result = self.time(self.high if self.rising else self.low)


def find_edge(decide, low, high, rising, resolution=RESOLUTION):
    search = EdgeSearch(low, high, rising, resolution)
    while search.result is None:
        time = search.next_time()
        search.record(time, decide(time))
    return search.result


def detection_window(simulator, code, avdd, dvdd, phase_offset=0.0):
    """Earliest and latest arrival that reads 1 at each overvoltage, keyed (overvoltage, edge).

    Each round runs one transient for each overvoltage, since the cathode bias is fixed within a run,
    with one gate for each of its two searches. The code stays loaded on every gate.
    """
    searches = {(overvoltage, edge): EdgeSearch(*BRACKETS[edge], rising=edge == "earliest")
                for overvoltage in OVERVOLTAGES for edge in EDGES}
    gates_run = 0
    rounds = 0
    while any(search.result is None for search in searches.values()):
        rounds += 1
        for overvoltage in OVERVOLTAGES:
            wanted = [(edge, searches[overvoltage, edge].next_time()) for edge in EDGES
                      if searches[overvoltage, edge].result is None]
            if not wanted:
                continue
            gates = [Gate(time) for _, time in wanted]
            sequence = Sequence(gates=gates, avdd=avdd, dvdd=dvdd, cathode=BREAKDOWN + overvoltage,
                                load_code=code, phase_offset=phase_offset + 0.5 * gates_run,
                                avalanche_end=TRIGGER_END)
            results = simulator.run(sequence, f"window_round{rounds}_{overvoltage:g}V")
            bits = read_bits(results, len(gates), dvdd)
            low, high = decision_bounce(results, len(gates))
            arrivals = ", ".join(f"{edge} {time:.2f} ns reads {bit}" for (edge, time), bit in zip(wanted, bits))
            print(f"window round {rounds} at {overvoltage:g} V: {arrivals}, "
                  f"VSS while deciding {low:.1f} to {high:.1f} mV", flush=True)
            for (edge, time), bit in zip(wanted, bits):
                searches[overvoltage, edge].record(time, bit)
            gates_run += len(gates)
    return {key: search.result for key, search in searches.items()}
