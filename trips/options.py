"""Option sets of every deck TRIPS writes ("Measurement method", section Time step)."""
import math
from dataclasses import dataclass, replace

METHOD = "gear"
TRTOL = 0.15
# the reference of the step study: a fixed 0.4 ps maximum step under reltol 1e-5
REFERENCE_STEP = 0.4e-12
REFERENCE_RELTOL = 1e-5
# a delay or transition of a chosen set lies within the larger of these of the reference
BOUND_SECONDS = 0.5e-12
BOUND_SHARE = 1e-3


@dataclass(frozen=True)
class OptionSet:
    name: str
    reltol: float
    # maximum step over the smaller of the input slew and the expected output transition; 0 holds
    # the step at the floor
    share: float
    # least maximum step
    floor: float

    def max_step(self, slew, transition=None):
        scale = slew if transition is None else min(slew, transition)
        return max(self.floor, self.share * scale)

    @property
    def option_line(self):
        return f".option {self.options}"

    @property
    def options(self):
        return f"method={METHOD} trtol={TRTOL:g} reltol={self.reltol:g}"

    def describe(self):
        if self.share == 0 and self.floor == 0:
            return self.options
        if self.share == 0:
            step = f"maximum step {self.floor * 1e12:g} ps"
        else:
            step = (f"maximum step {self.share:g} of the smaller of input slew and output transition, "
                    f"at least {self.floor * 1e12:g} ps")
        return f"{self.options}, {step}"

    def record(self):
        return {"name": self.name, "reltol": self.reltol, "share": self.share, "floor": self.floor,
                "options": self.options}


REFERENCE = OptionSet("reference", REFERENCE_RELTOL, 0.0, REFERENCE_STEP)
# the reference of a point at which the reference stopped with "timestep too small"
REFERENCE_RETRY = OptionSet("reference at 0.3 ps", REFERENCE_RELTOL, 0.0, 0.3e-12)

# the set of every transient before the step study: reltol 1e-3 and a maximum step of 0.015 of
# the point's time scale, held at or above a floor per family
BEFORE = {
    "drive": OptionSet("before", 1e-3, 0.015, 5e-12),
    "receive": OptionSet("before", 1e-3, 0.015, 2e-12),
    "enable": OptionSet("before", 1e-3, 0.015, 5e-12),
    "disable": OptionSet("before", 1e-3, 0.015, 5e-12),
}


def candidate(reltol, share):
    return OptionSet(f"reltol {reltol:g}, share {share:g}", reltol, share, REFERENCE_STEP)


# the sets the step study tries, besides the set before it and the reference
CANDIDATES = tuple(candidate(reltol, share) for reltol in (1e-4, 3e-5, 1e-5) for share in (0.1, 0.3, 1.0, 3.0))

# the set each family uses: the cheapest candidate within the bound at all three corners in the
# step study ("Measurement method", section Time step)
CHOSEN = {
    "drive": candidate(3e-5, 3.0),
    "receive": candidate(1e-5, 1.0),
    "enable": candidate(3e-5, 1.0),
    "disable": candidate(1e-5, 3.0),
}


def chosen(family):
    return CHOSEN[family]


def finer(options):
    """The retry set of the same kind: a third of the reltol and half the share and floor, never past
    the reference; a set at the reference's reltol with a fixed step is returned as it is."""
    if options.share == 0 and options.reltol <= REFERENCE_RELTOL:
        return options
    reltol = max(REFERENCE_RELTOL, options.reltol / 3)
    share = options.share / 2
    floor = max(REFERENCE_STEP, options.floor / 2)
    return replace(options, name=f"{options.name}, finer", reltol=reltol, share=share, floor=floor)


def retry_set(first, retries):
    """The set of a point's retry after a failed run: the set it first ran at, then the finer set of
    the same kind, then the reference's reltol at 0.3 ps.

    The last try does not use the reference's 0.4 ps, because that step stopped with "timestep too
    small" at the end of the 4.375 ns pad ramp of sg13g2_IOPadIn (3.5 ns, 0.24 pF at nominal) with the
    edge moved or not, where 0.3 ps completed.
    """
    if retries <= 0:
        return first
    if retries == 1:
        return finer(first)
    return REFERENCE_RETRY


def bound(reference):
    """The bound of one delay or transition around its reference value."""
    return max(BOUND_SECONDS, BOUND_SHARE * abs(reference))


def within(value, reference):
    return math.isfinite(value) and abs(value - reference) <= bound(reference)


# sets of the decks that are not arc transients
# the charge-over-swing capacitance transient: a fixed 10 ps step, at which halving the step moved
# no pin or capacitor result by more than 0.01 %
CAPACITANCE = OptionSet("capacitance", 1e-3, 0.0, 10e-12)
# the AC sweeps of the pad capacitance; an AC analysis has no time step, and reltol sets its
# operating point
AC = OptionSet("ac", 1e-3, 0.0, 0.0)
# the periodic deck of the core input check: a fixed 1 ns step, at which halving the step moved no
# rise or fall capacitance of the nine core inputs at nominal by more than 0.13 %, and none lay more
# than 0.29 % from reltol 1e-5 at 0.25 ns
CORE_INPUT = OptionSet("core input", 1e-3, 0.0, 1e-9)


def kinds():
    """The option set of each kind of deck, as the library header records them."""
    return {
        "transition (drive)": chosen("drive"),
        "transition (receive)": chosen("receive"),
        "enable": chosen("enable"),
        "disable": chosen("disable"),
        "capacitance": CAPACITANCE,
        "AC": AC,
    }
