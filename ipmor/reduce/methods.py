from dataclasses import dataclass

from .. import IpmorError
from .prima import prima
from .demor import demor, demor_sweep
from .svdmor import svdmor, svdmor_sweep


@dataclass(frozen=True)
class Method:
    name: str
    build: object
    settings: dict
    sweep: object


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
    ),
    "svdmor": Method(
        name="svdmor",
        build=lambda matrices, settings, jobs: svdmor(matrices, settings["rank"], settings["moments"],
                                                      settings["point"]),
        settings={"rank": int, "moments": int, "point": str},
        sweep=svdmor_sweep,
    ),
    "demor": Method(
        name="demor",
        build=lambda matrices, settings, jobs: demor(matrices, settings["threshold"], settings["moments"],
                                                     settings["point"], jobs),
        settings={"threshold": float, "moments": int, "point": str},
        sweep=demor_sweep,
    ),
}


def check_settings(method, settings, where):
    """Settings of a method, each present once with its own type; where names the file that holds them."""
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
    return settings


def build_model(matrices, method, settings, where="settings", jobs=1):
    check_settings(method, settings, where)
    if settings.get("point", "dc") not in ("dc", "sr"):
        raise IpmorError(f"{where}: settings point must be dc or sr, not {settings['point']!r}")
    return METHODS[method].build(matrices, settings, jobs)
