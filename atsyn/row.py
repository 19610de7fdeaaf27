"""The row's geometry in nanometres, derived from the template, the kit's measures and the rule table."""

import dataclasses
import hashlib
from pathlib import Path

from atsyn import measure, rules
from atsyn.errors import AtsynError

TEMPLATE = measure.TEMPLATE
MEASURES = measure.MEASURES
RULES = rules.TABLE


@dataclasses.dataclass
class Row:
    template: dict
    measures: dict
    rules: object
    rules_hash: str

    def rule(self, name):
        return self.rules.nm(name)

    # template
    @property
    def height(self):
        return self.template["height"]

    @property
    def site(self):
        return self.template["site"]["width"]

    @property
    def track_pitch(self):
        return self.template["metal1"]["pitch"]

    def track_y(self, track):
        return self.template["metal1"]["offset"] + track * self.track_pitch

    @property
    def signal_tracks(self):
        return list(self.template["metal1"]["signal_tracks"])

    @property
    def half_rows(self):
        """Metal1 rows halfway between neighbouring signal tracks; no pin or Via1 sits on them."""
        tracks = [self.track_y(track) for track in self.signal_tracks]
        return [(low + high) // 2 for low, high in zip(tracks, tracks[1:])]

    @property
    def route_rows(self):
        """Every Metal1 row: the signal tracks and the half-track rows, bottom to top."""
        return sorted({self.track_y(track) for track in self.signal_tracks} | set(self.half_rows))

    @property
    def metal2_pitch(self):
        return self.template["metal2"]["pitch"]

    @property
    def metal2_offset(self):
        return self.template["metal2"]["offset"]

    # kit measures
    @property
    def rail_half(self):
        return self.measures["rails"]["bottom"]["width"] // 2

    @property
    def rail_top_y(self):
        return self.measures["rails"]["top"]["y_centre"]

    @property
    def rail_bottom_y(self):
        return self.measures["rails"]["bottom"]["y_centre"]

    # device bands
    @property
    def n_band(self):
        tie = self.measures["substrate_tie"]
        low = max(tie["activ"]["y_high"] + self.rule("Act.b"),
                  tie["psd"]["y_high"] + self.rule("pSD.d"),
                  tie["psd"]["y_high"] + self.rule("pSD.j"))
        high = min(self.measures["nwell"]["y_low"] - self.rule("NW.d"),
                   self.measures["psd_p_devices"]["y_low"] - self.rule("pSD.j"),
                   self.measures["psd_p_devices"]["y_low"] - self.rule("pSD.d"))
        return low, high

    @property
    def p_band(self):
        tie = self.measures["well_tie"]["activ"]
        psd = self.measures["psd_p_devices"]
        low = max(self.measures["nwell"]["y_low"] + self.rule("NW.c"),
                  psd["y_low"] + self.rule("pSD.c"),
                  psd["y_low"] + self.rule("pSD.i"))
        high = min(tie["y_low"] - self.rule("Act.b"),
                   psd["y_high"] - self.rule("pSD.c"),
                   psd["y_high"] - self.rule("pSD.i"))
        return low, high

    @property
    def contact_reach(self):
        """From a diffusion contact's centre to the Activ edge that encloses it."""
        return self.rule("Cnt.a") // 2 + self.rule("Cnt.c")

    def contact_tracks(self, low, high):
        reach = self.contact_reach
        return [track for track in self.signal_tracks if low <= self.track_y(track) - reach and self.track_y(track) + reach <= high]

    @property
    def n_home(self):
        tracks = self.contact_tracks(*self.n_band)
        if not tracks:
            raise AtsynError("no Metal1 track holds an N diffusion contact in this template")
        return min(tracks)

    @property
    def p_home(self):
        tracks = self.contact_tracks(*self.p_band)
        if not tracks:
            raise AtsynError("no Metal1 track holds a P diffusion contact in this template")
        return max(tracks)

    @property
    def gate_track(self):
        """The channel track whose poly contact keeps Cnt.e to both bands."""
        clearance = self.rule("Cnt.a") // 2 + self.rule("Cnt.e")
        n_high, p_low = self.n_band[1], self.p_band[0]
        found = [track for track in self.signal_tracks
                 if self.track_y(track) - clearance >= n_high and self.track_y(track) + clearance <= p_low]
        if len(found) != 1:
            raise AtsynError(f"expected one gate-contact track between the bands, found {found}")
        return found[0]

    # hangings: P devices from the home track, or one track lower to open the poly lane above them
    HANGINGS = ("home", "lane")

    def p_hang_track(self, hang):
        if hang not in self.HANGINGS:
            raise AtsynError(f"unknown hanging {hang!r}")
        return self.p_home - (hang == "lane")

    def device_span(self, kind, width, hang="home"):
        """Activ y range of a device: from its hanging contact row toward the channel, or pinned at the band edge."""
        reach = self.contact_reach
        if kind == "n":
            low, high = self.n_band
            bottom = self.track_y(self.n_home) - reach
            if bottom + width > high:
                bottom = high - width
            span = (bottom, bottom + width)
        else:
            low, high = self.p_band
            top = self.track_y(self.p_hang_track(hang)) + reach
            if top - width < low:
                top = low + width
            span = (top - width, top)
        if span[0] < low or span[1] > high:
            raise AtsynError(f"a {kind}-device {width} nm wide does not fit its band {low}..{high}")
        return span

    def hangs_from(self, width, hang):
        """Whether a P device of this width hangs from its track, not pinned at the band's lower edge."""
        return self.device_span("p", width, hang)[1] == self.track_y(self.p_hang_track(hang)) + self.contact_reach

    @property
    def lane(self):
        """y range of the poly lane above the P devices: Gat.d below the well tie's Activ, Gat.a tall."""
        top = self.measures["well_tie"]["activ"]["y_low"] - self.rule("Gat.d")
        return top - self.rule("Gat.a"), top

    def lane_passes(self, gate_end):
        """Whether the lane may pass over a gate whose poly ends at gate_end: Gat.b between them."""
        return gate_end + self.rule("Gat.b") <= self.lane[0]

    def max_width(self, kind):
        low, high = self.n_band if kind == "n" else self.p_band
        return high - low

    # Metal1 sizes
    @property
    def wire_half(self):
        """A Metal1 wire is drawn at M1.a and widens only under a Via1 landing."""
        return self.rule("M1.a") // 2

    @property
    def contact_pad(self):
        """Half sides of the Metal1 pad over a contact, long and short."""
        half = self.rule("Cnt.a") // 2
        return half + self.rule("M1.c1"), max(half + self.rule("M1.c"), self.wire_half)

    def join_growth(self, distance):
        """How far a gap must grow for a vertical Metal1 wire, distance from a gate's centre, to pass M1.b clear of
        the gate's contact pad turned narrow side on."""
        return max(0, self.contact_pad[1] + self.rule("M1.b") + self.wire_half - distance)

    def edge_margin(self, kind):
        """Least room from the cell's side to a device's Activ: half of Act.b to the neighbour's, and for P
        devices pSD.c inside the pSD that the row draws past the side."""
        margin = self.rule("Act.b") // 2
        if kind == "p":
            margin = max(margin, self.rule("pSD.c") - self.measures["psd_p_devices"]["past_left"],
                         self.rule("pSD.c") - self.measures["psd_p_devices"]["past_right"])
        return margin

    def end_reach(self, length):
        """From a gate's centre to the outer edge of a contacted run end."""
        return length // 2 + self.rule("Cnt.f") + self.rule("Cnt.a") + self.rule("Cnt.c")

    def split_window(self, kind, p_span, n_span):
        """Contact centres open to one half of a split gate: clear of both devices, with room for the other half."""
        half = self.rule("Cnt.a") // 2
        pad_half = half + self.rule("Cnt.d")
        clear = max(pad_half + self.rule("Gat.d"), half + self.rule("Cnt.e"))
        apart = 2 * pad_half + self.rule("Gat.b")
        low, high = n_span[1] + clear, p_span[0] - clear
        return (low, high - apart) if kind == "n" else (low + apart, high)

    @property
    def min_width(self):
        return self.rule("Cnt.a") + 2 * self.rule("Cnt.c")


def load(template=TEMPLATE, measures=MEASURES, rule_table=RULES):
    rule_path = Path(rule_table)
    table = rules.load(rule_path)
    digest = hashlib.sha256(rule_path.read_bytes()).hexdigest()
    return Row(measure.load_template(template), measure.load_measures(measures), table, digest)
