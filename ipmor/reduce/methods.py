from dataclasses import dataclass

from .. import IpmorError
from .prima import prima
from .demor import check_threshold, demor, demor_sweep, largest_input_set
from .svdmor import check_rank, points_of, svdmor, svdmor_sweep


@dataclass(frozen=True)
class Method:
    name: str
    build: object
    settings: dict
    sweep: object
    check: object = None
    inputs: object = None


def prima_sweep(matrices):
    """Block moments from 1 upward; the study stops at the first passing model or at order n."""
    for moments in range(1, matrices.size + 1):
        yield {"moments": moments}


METHODS = {
    "prima": Method(
        name="prima",
        build=lambda matrices, settings, jobs: prima(matrices, settings["moments"]),
        settings={"moments": int},
        sweep=prima_sweep,
        inputs=lambda matrices, settings: len(matrices.ports),
    ),
    "svdmor": Method(
        name="svdmor",
        build=lambda matrices, settings, jobs: svdmor(matrices, settings["rank"], settings["moments"],
                                                      settings["point"]),
        settings={"rank": int, "moments": int, "point": str},
        sweep=svdmor_sweep,
        check=check_rank,
        inputs=lambda matrices, settings: settings["rank"],
    ),
    "demor": Method(
        name="demor",
        build=lambda matrices, settings, jobs: demor(matrices, settings["threshold"], settings["moments"],
                                                     settings["point"], jobs),
        settings={"threshold": float, "moments": int, "point": str},
        sweep=demor_sweep,
        check=check_threshold,
        inputs=largest_input_set,
    ),
}


def check_settings(method, settings, where, ports=None):
    """Settings of a method, each present once with its own type and in its range; where names their file, and
    ports, where the net is known, bounds the settings that count ports."""
    if method not in METHODS:
        raise IpmorError(f"{where}: method {method!r} is not built (known: {', '.join(METHODS)})")
    wanted = METHODS[method].settings
    if not isinstance(settings, dict):
        raise IpmorError(f"{where}: settings must be a table")
    extra = sorted(set(settings) - set(wanted))
    if extra:
        raise IpmorError(f"{where}: settings has unknown key {extra[0]!r} for {method}")
    for key, kind in wanted.items():
        if key not in settings:
            raise IpmorError(f"{where}: settings has no {key!r}")
        value = settings[key]
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise IpmorError(f"{where}: settings {key} must be a whole number, not {value!r}")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise IpmorError(f"{where}: settings {key} must be a number, not {value!r}")
        if kind is str and not isinstance(value, str):
            raise IpmorError(f"{where}: settings {key} must be a name, not {value!r}")

    if settings["moments"] < 1:
        raise IpmorError(f"{where}: settings moments must be at least 1, not {settings['moments']}")
    if "point" in settings and settings["point"] not in ("dc", "sr"):
        raise IpmorError(f"{where}: settings point must be dc or sr, not {settings['point']!r}")
    if METHODS[method].check:
        METHODS[method].check(settings, where, ports=ports)
    return settings


def check_net(method, settings, matrices, where):
    """Settings that the net allows: a transfer point of the net and no more ports than it has."""
    check_settings(method, settings, where, ports=len(matrices.ports))
    if "point" in settings and settings["point"] not in points_of(matrices):
        raise IpmorError(f"{where}: settings point {settings['point']!r} is not one of this net's points "
                         f"({', '.join(points_of(matrices))}); s_r is defined only on a net with floating wires")


def check_bound(method, settings, matrices, where):
    """A moment count whose Krylov space would pass the order n of the net is refused before it is built."""
    inputs = METHODS[method].inputs(matrices, settings)
    if settings["moments"] * inputs > matrices.size:
        raise IpmorError(f"{where}: settings moments {settings['moments']} times {inputs} inputs is order "
                         f"{settings['moments'] * inputs}, above the net's order n = {matrices.size}")


def build_model(matrices, method, settings, where="settings", jobs=1, bounded=False):
    """The model of a method's settings; bounded refuses settings that pass the net's order, as written settings
    must not."""
    check_net(method, settings, matrices, where)
    if bounded:
        check_bound(method, settings, matrices, where)
    return METHODS[method].build(matrices, settings, jobs)
