"""The order in which the layout step tries widths and candidates, and the counts that bound it.

The search starts at the cell's goal width, where it has the most room, and negotiates every candidate there.
From a routing it steps down a site at a time. When nothing routes at the goal it goes on up to PAST_GOAL sites
past it. The solver comes last, just below the narrowest routing, on the tries that negotiation left with the
fewest nets in trouble. Every width has its own share of the cell's passes and conflicts, and building a try's
grid or model is charged to that share, so one hard width can't starve the next."""

import dataclasses

# candidates negotiated at each width and hanging, in rank order
TRIED = 8
# sites past the goal that the search may go when nothing routes at the goal
PAST_GOAL = 4
# negotiation passes: the cell's budget, one width's share, and the charge for building a try's grid
PASSES = 2000
WIDTH_PASSES = 500
GRID_PASSES = 15
# least passes worth starting a try with
START_PASSES = 20
# widths with no routing that the walk down may pass over
SKIPPED = 1
# solver conflicts: the cell's budget, one width's share, and the charge for building a try's model
CONFLICTS = 400
WIDTH_CONFLICTS = 200
MODEL_CONFLICTS = 50


@dataclasses.dataclass
class Attempt:
    """One try's outcome as the search sees it; the trier keeps whatever it needs to go on with it."""
    status: str          # routed, negotiated, unroutable, undecided or refused
    passes: int = 0
    conflicts: int = 0
    troubled: int = 0    # nets that negotiation left in trouble
    handle: object = None


@dataclasses.dataclass
class Line:
    sites: int
    candidate: int
    stage: str           # negotiation or solver
    attempt: Attempt


class Search:
    """Runs the search over a trier, which must offer:

    least: the narrowest width of any candidate, in sites
    candidates(sites): the candidates that fit that width, in the order to try them
    negotiate(sites, candidate, passes): an Attempt, with its grid already charged by the search
    solve(attempt, conflicts): the same try decided by the solver within that many conflicts"""

    def __init__(self, trier, goal, passes=PASSES, conflicts=CONFLICTS):
        self.trier = trier
        self.goal = goal
        self.passes, self.conflicts = passes, conflicts
        self.passes_left = passes
        self.conflicts_left = conflicts
        self.lines = []
        self.widths = {}          # sites -> what became of that width
        self.waiting = {}         # sites -> attempts that negotiation left
        self.routed = {}          # sites -> the attempt that routed
        self.start = max(goal, trier.least)
        self.top = max(goal + PAST_GOAL, self.start)

    @property
    def passes_used(self):
        return sum(line.attempt.passes for line in self.lines)

    @property
    def conflicts_used(self):
        return sum(line.attempt.conflicts for line in self.lines)

    def run(self):
        """The narrowest width that routed and its attempt, or None."""
        best = None
        if self._negotiate(self.start):
            best = self.start
            # Routability is not monotonic in width, so one width with no routing does not end the walk down.
            sites, misses = best - 1, 0
            while sites >= self.trier.least and misses <= SKIPPED and self.passes_left > GRID_PASSES + START_PASSES:
                if self._negotiate(sites):
                    best, misses = sites, 0
                else:
                    misses += 1
                sites -= 1
        else:
            for sites in range(self.start + 1, self.top + 1):
                if self._negotiate(sites):
                    best = sites
                    break

        # the solver last, downward from the narrowest routing, or from the widest width when none routed
        sites = best - 1 if best is not None else self.top
        while sites >= self.trier.least and self.conflicts_left > MODEL_CONFLICTS:
            if sites not in self.widths and self._negotiate(sites) or self._solve(sites):
                best = sites
                sites -= 1
            elif best is None and sites > self.start:
                sites -= 1
            else:
                break
        return (best, self.routed[best]) if best is not None else (None, None)

    def _negotiate(self, sites):
        share = min(WIDTH_PASSES, self.passes_left)
        waiting = self.waiting.setdefault(sites, [])
        found = False
        left = list(self.trier.candidates(sites))
        while left and share >= GRID_PASSES + START_PASSES:
            candidate = left.pop(0)
            share -= GRID_PASSES
            attempt = self.trier.negotiate(sites, candidate, share)
            attempt.passes += GRID_PASSES
            share -= attempt.passes - GRID_PASSES
            self.passes_left -= attempt.passes
            self.lines.append(Line(sites, candidate, "negotiation", attempt))
            if attempt.status == "routed":
                self.routed[sites] = attempt
                found = True
                break
            if attempt.status == "negotiated":
                waiting.append((candidate, attempt))
        tried = [line.attempt.status for line in self.lines if line.sites == sites]
        refused = tried.count("refused")
        if found:
            text = "routed by negotiation"
        elif not tried:
            text = "not tried; the passes were spent"
        elif refused == len(tried):
            text = f"every try refused ({refused})"
        else:
            text = "no routing by negotiation" + (f", {refused} tries refused" if refused else "")
        if left and not found and tried:
            text += f"; {len(left)} candidates not tried, the width's passes spent"
        self.widths[sites] = text
        return found

    def _solve(self, sites):
        share = min(WIDTH_CONFLICTS, self.conflicts_left)
        waiting = sorted(self.waiting.get(sites, []), key=lambda item: (item[1].troubled, item[0]))
        results = []
        while waiting and share > MODEL_CONFLICTS:
            candidate, negotiated = waiting.pop(0)
            attempt = self.trier.solve(negotiated, share - MODEL_CONFLICTS)
            attempt.conflicts += MODEL_CONFLICTS
            share -= attempt.conflicts
            self.conflicts_left -= attempt.conflicts
            self.lines.append(Line(sites, candidate, "solver", attempt))
            results.append(attempt.status)
            if attempt.status == "routed":
                self.routed[sites] = attempt
                self.widths[sites] = "routed by the solver"
                return True
        if not results:
            self.widths[sites] += "; not solved, " + ("the conflicts were spent" if waiting else "no try was left for the solver")
            return False
        proven = results.count("unroutable")
        text = f"no routing; the solver proved {proven} of {len(results)} tries unroutable"
        if waiting:
            text += f", and {len(waiting)} were not solved, the width's conflicts spent"
        self.widths[sites] = text
        return False

    def summary(self):
        """Each width from the least to the top, with what became of it; a width never tried says so."""
        lines = []
        for sites in range(self.trier.least, max([self.start, *self.widths]) + 1):
            lines.append(f"{sites} sites: {self.widths.get(sites, 'not tried')}")
        return lines
