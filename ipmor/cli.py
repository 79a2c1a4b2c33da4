import argparse
import importlib
import signal
import sys

from . import IpmorError
from .processes import usable_cores
from .reduce.methods import METHODS


def default_jobs():
    return usable_cores()


def parser():
    top = argparse.ArgumentParser(prog="ipmor", description="interconnect model order reduction study")
    verbs = top.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("corner", help="read the kit Liberty of a corner and choose the time step")
    verb.add_argument("corner")
    verb.add_argument("--net", action="append", required=True,
                      help="a net whose reference delays set the time step; give each net of the study")
    verb.add_argument("-j", "--jobs", type=int, default=default_jobs())
    verb.set_defaults(module="step")

    verb = verbs.add_parser("draw", help="write the DEF of a net and draw it in Magic")
    verb.add_argument("net")
    verb.set_defaults(module="layout")

    verb = verbs.add_parser("extract", help="extract a drawn net with OpenRCX")
    verb.add_argument("net")
    verb.add_argument("--corner", default="ss_100C_1v40")
    verb.set_defaults(module="extract")

    verb = verbs.add_parser("reference", help="write the reference SPICE netlist of an extracted net")
    verb.add_argument("net")
    verb.add_argument("--corner", default="ss_100C_1v40")
    verb.set_defaults(module="reference")

    verb = verbs.add_parser("study", help="sweep the order of a method and write the lowest passing model")
    verb.add_argument("net")
    verb.add_argument("--corner", default="ss_100C_1v40")
    verb.add_argument("--method", default="prima", choices=sorted(METHODS) + ["elmore"],
                      help="a reduction method, or the Elmore baseline, which writes no model")
    verb.add_argument("--cell", default="sky130_fd_sc_hd__buf_8")
    verb.add_argument("-j", "--jobs", type=int, default=default_jobs())
    verb.set_defaults(module="study")

    verb = verbs.add_parser("compare", help="PRIMA and DeMOR on a large mesh with ideal current pulses (no gate)")
    verb.add_argument("net")
    verb.add_argument("--corner", default="ss_100C_1v40")
    verb.add_argument("-j", "--jobs", type=int, default=default_jobs())
    verb.set_defaults(module="comparison")

    verb = verbs.add_parser("kit", help="simulate the driver cells at every point of the kit's tables")
    verb.add_argument("corner")
    verb.add_argument("-j", "--jobs", type=int, default=default_jobs())
    verb.set_defaults(module="kit")

    verb = verbs.add_parser("drivers", help="fit ramp-plus-resistance drivers on a slew-by-load grid and on each "
                                            "driver port's pi, and score them at held-back points")
    verb.add_argument("corner")
    verb.add_argument("-j", "--jobs", type=int, default=default_jobs())
    verb.set_defaults(module="drivers")

    verb = verbs.add_parser("bench", help="gate the written models on the check set (signoff bench)")
    verb.add_argument("bench", choices=["bus", "mesh", "bus_quick", "mesh_quick", "kit", "drivers"])
    verb.add_argument("--corner", default=None, help="default: $SIGNOFF_CORNER, else ss_100C_1v40")
    verb.add_argument("-j", "--jobs", type=int, default=None)
    verb.set_defaults(module="bench")
    return top


def stop_on_termination():
    """A termination ends a run as an interrupt does, so that its ngspice runs end and its run folders go."""
    def interrupt(signum, frame):
        raise KeyboardInterrupt
    signal.signal(signal.SIGTERM, interrupt)


def main(argv=None):
    args = parser().parse_args(argv)
    module = importlib.import_module(f"ipmor.{args.module}")
    stop_on_termination()
    try:
        # refused before the nets are loaded, with the play-back's own words
        if getattr(args, "jobs", None) is not None and args.jobs < 1:
            raise IpmorError(f"worker count must be at least 1, got {args.jobs}")
        return module.run(args) or 0
    except IpmorError as error:
        print(f"ipmor {args.verb}: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"ipmor {args.verb}: interrupted; its ngspice runs were ended and its run folders removed",
              file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
