import pytest

from atsyn import goals, layout, search
from atsyn.errors import AtsynError


class Fake:
    """Tries that route by negotiation from a given width up, and by the solver from another."""

    def __init__(self, least, negotiates_from, solves_from=None, candidates=3, passes=30):
        self.least = least
        self.negotiates_from = negotiates_from
        self.solves_from = solves_from if solves_from is not None else negotiates_from
        self.count = candidates
        self.passes = passes
        self.also = set()
        self.order = []

    def candidates(self, sites):
        return list(range(1, self.count + 1))

    def negotiate(self, sites, candidate, passes):
        self.order.append((sites, candidate, "negotiation"))
        routed = (sites >= self.negotiates_from or sites in self.also) and candidate == self.count
        return search.Attempt("routed" if routed else "negotiated", min(self.passes, passes), 0,
                              troubled=self.count - candidate, handle=(sites, candidate))

    def solve(self, attempt, conflicts):
        sites, candidate = attempt.handle
        self.order.append((sites, candidate, "solver"))
        if sites >= self.solves_from:
            return search.Attempt("routed", 0, 50, handle=attempt.handle)
        return search.Attempt("unroutable", 0, 50, handle=attempt.handle)


@pytest.fixture(autouse=True)
def shares(monkeypatch):
    """Fixed budgets, so that the cases below keep their counts when the product's budgets are tuned."""
    for name, value in (("PASSES", 2400), ("WIDTH_PASSES", 600), ("GRID_PASSES", 15), ("START_PASSES", 20),
                        ("CONFLICTS", 1200), ("WIDTH_CONFLICTS", 600), ("MODEL_CONFLICTS", 100)):
        monkeypatch.setattr(search, name, value)


def widths(fake):
    seen = []
    for sites, _, _ in fake.order:
        if sites not in seen:
            seen.append(sites)
    return seen


def test_the_goal_width_is_tried_first_and_narrower_widths_after_it():
    fake = Fake(least=6, negotiates_from=8)
    finder = search.Search(fake, goal=10, passes=2400, conflicts=1200)
    sites, attempt = finder.run()
    assert sites == 8 and attempt.status == "routed"
    # one width with no routing is passed over on the way down, so 6 is tried too
    assert widths(fake) == [10, 9, 8, 7, 6]
    # the solver only where negotiation found nothing, and every candidate negotiated first
    assert fake.order[-1][::2] == (7, "solver")
    assert [entry for entry in fake.order if entry[2] == "solver"][0][0] == 7
    assert [entry for entry in fake.order if entry[0] == 7 and entry[2] == "negotiation"] == [
        (7, 1, "negotiation"), (7, 2, "negotiation"), (7, 3, "negotiation")]
    assert "6 sites: no routing by negotiation" in finder.summary()


def test_the_walk_down_passes_over_one_width_with_no_routing_but_not_two():
    fake = Fake(least=3, negotiates_from=8, solves_from=99)
    fake.also = {6, 3}
    sites, _ = search.Search(fake, goal=9, passes=2400, conflicts=1200).run()
    assert sites == 6
    assert 4 in widths(fake) and 3 not in widths(fake)


def test_the_solver_takes_the_tries_with_fewest_nets_in_trouble_first():
    # candidates 1, 2 and 3 leave 2, 1 and 0 nets in trouble; listed in both orders of rank and trouble
    fake = Fake(least=6, negotiates_from=8, solves_from=99)
    search.Search(fake, goal=8, passes=2400, conflicts=1200).run()
    assert [candidate for sites, candidate, stage in fake.order if stage == "solver"] == [3, 2, 1]


def test_a_goal_one_site_short_of_the_first_routing_is_built_one_site_wider():
    fake = Fake(least=6, negotiates_from=9, solves_from=99)
    finder = search.Search(fake, goal=8, passes=2400, conflicts=1200)
    sites, _ = finder.run()
    assert sites == 9
    assert widths(fake) == [8, 9]
    assert "8 sites: no routing; the solver proved 3 of 3 tries unroutable" in finder.summary()
    assert "9 sites: routed by negotiation" in finder.summary()


def test_no_routing_within_four_sites_past_the_goal_gives_none():
    fake = Fake(least=6, negotiates_from=99, solves_from=99)
    finder = search.Search(fake, goal=8, passes=2400, conflicts=1200)
    assert finder.run() == (None, None)
    assert max(widths(fake)) == 8 + search.PAST_GOAL
    assert not any(line.sites > 8 + search.PAST_GOAL for line in finder.lines)


def test_each_width_has_its_own_share_of_passes():
    fake = Fake(least=6, negotiates_from=99, solves_from=99, candidates=search.TRIED, passes=100)
    finder = search.Search(fake, goal=8, passes=2400, conflicts=1200)
    finder.run()
    for sites in range(8, 8 + search.PAST_GOAL + 1):
        spent = sum(line.attempt.passes for line in finder.lines if line.sites == sites and line.stage == "negotiation")
        assert 0 < spent <= search.WIDTH_PASSES
    assert finder.passes_used <= search.PASSES
    assert any("candidates not tried, the width's passes spent" in line for line in finder.summary())


def test_a_goal_below_the_least_width_starts_at_the_least():
    fake = Fake(least=9, negotiates_from=9)
    sites, _ = search.Search(fake, goal=7, passes=2400, conflicts=1200).run()
    assert sites == 9 and widths(fake) == [9]


# goal table

def test_goals_come_from_the_kit_or_a_stated_figure(tmp_path, row):
    table = tmp_path / "goals.toml"
    table.write_text('[atsyn_a]\nkit = "sg13g2_xor2_1"\n\n[atsyn_b]\nsites = 20\nreason = "stated"\n')
    assert goals.goal("atsyn_a", row.site, table) == goals.Goal(8, "sg13g2_xor2_1")
    assert goals.goal("atsyn_b", row.site, table) == goals.Goal(20, "stated")


@pytest.mark.parametrize("text, message", [
    ('[atsyn_b]\nsites = 20\nreason = "x"\n', "atsyn_a has no width goal"),
    ('[atsyn_a]\nsites = "twenty"\nreason = "x"\n', "goal of atsyn_a .* whole number of sites"),
    ('[atsyn_a]\nsites = 20\n', "goal of atsyn_a .* either kit, or sites and reason"),
    ('[atsyn_a]\nkit = "nokit_xor2_1"\n', "the kit's LEF has no cell nokit_xor2_1"),
    ('[atsyn_a\nsites = 20\n', "garbled"),
])
def test_a_garbled_or_missing_goal_fails_naming_the_cell(tmp_path, row, text, message):
    table = tmp_path / "goals.toml"
    table.write_text(text)
    with pytest.raises(AtsynError, match=message):
        goals.goal("atsyn_a", row.site, table)


def test_a_missing_goal_table_fails(tmp_path, row):
    with pytest.raises(AtsynError, match="can't read the goal table"):
        goals.goal("atsyn_a", row.site, tmp_path / "none.toml")


def test_every_cell_and_case_has_a_goal(row):
    root = goals.TABLE.parents[1]
    names = [path.stem for path in (root / "cells").glob("*.sp")] + [path.stem for path in (root / "tests" / "cases").glob("*.sp")]
    for name in names:
        assert goals.goal(name, row.site).sites > 0


# Metal2 goals

@pytest.mark.parametrize("longest, share, misses", [
    (4, 0.10, 0), (5, 0.10, 1), (4, 0.1001, 1), (5, 0.2, 2)])
def test_metal2_goals_hold_at_four_pitches_and_ten_percent(longest, share, misses):
    assert len(layout.Metal2(longest, 0, share).misses()) == misses


# the trier's order of candidates at a width

def test_trier_tries_fewest_splits_then_least_density(row):
    from types import SimpleNamespace

    site = row.site
    given = [SimpleNamespace(rank=1, width=19 * site, density=6, splits=3),
             SimpleNamespace(rank=2, width=19 * site, density=7, splits=1),
             SimpleNamespace(rank=3, width=22 * site, density=6, splits=0),
             SimpleNamespace(rank=4, width=22 * site, density=4, splits=0),
             SimpleNamespace(rank=5, width=23 * site, density=4, splits=0)]
    for ranked in (given, given[::-1]):
        trier = layout.Trier(None, row, {"home": ranked}, None)
        assert trier.candidates(22) == [(4, "home"), (3, "home"), (2, "home"), (1, "home")]
        assert trier.candidates(21) == [(2, "home"), (1, "home")]
        assert trier.candidates(23) == [(4, "home"), (5, "home"), (3, "home"), (2, "home"), (1, "home")]
        assert trier.candidates(18) == []
    # the home hanging first, each hanging capped at TRIED
    trier = layout.Trier(None, row, {"home": given, "lane": given[:2]}, None)
    assert trier.candidates(22) == [(4, "home"), (3, "home"), (2, "home"), (1, "home"), (2, "lane"), (1, "lane")]
    many = [SimpleNamespace(rank=rank, width=19 * site, density=5, splits=0) for rank in range(1, search.TRIED + 3)]
    assert len(layout.Trier(None, row, {"home": many}, None).candidates(19)) == search.TRIED
