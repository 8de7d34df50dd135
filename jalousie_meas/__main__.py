"""Command line: python3 -m jalousie_meas COMMAND [options] [DIR]."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import arms, compression, edges, flow_report, intermod, merge_check, model, overlap, sparams, stress, \
    supply, switching
from .decks import RUN_DECK, read_deck
from .errors import MeasurementError
from .ngspice import check_operating_point
from .variant import TOP
from .wrdata import read_text, read_wrdata

# signoff keeps ngspice's output of a deck bench beside its records
RUN_LOG = "run.log"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not finite")
    return value


def span(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP")
    start, stop = (number(part) for part in parts)
    if not stop > start:
        raise argparse.ArgumentTypeError(f"'{text}' does not end after it starts")
    return start, stop


def build_parser():
    parser = Parser(prog="python3 -m jalousie_meas",
                    description="Print jalousie figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    commands.required = True

    sp = commands.add_parser("sp", help="insertion loss, isolation and antenna match")
    sp.add_argument("--mode", choices=["tx", "rx"], required=True)

    p1db = commands.add_parser("p1db", help="input 1 dB compression point")
    p1db.add_argument("--freq", type=positive, default=2.44e9)
    p1db.add_argument("--dwell", type=positive, default=100e-9)
    p1db.add_argument("--window", type=positive, default=25e-9)
    p1db.add_argument("--emf", default="pa_emf")
    p1db.add_argument("--load", default="ant")
    p1db.add_argument("--r", type=positive, default=50.0)

    top = commands.add_parser("top", help="path loss per mode and settling after mode edges")
    top.add_argument("--tx-freq", type=positive, default=2.44e9)
    top.add_argument("--rx-freq", type=positive, default=2.40e9)
    top.add_argument("--window", type=positive, default=25e-9)
    top.add_argument("--stride", type=positive, default=5e-9)
    top.add_argument("--r", type=positive, default=50.0)
    top.add_argument("--tolerance", type=positive, default=0.1)
    top.add_argument("--envelope-stride", type=positive, default=0.5e-9,
                     help="spacing of the windows of the switching time's envelopes")

    mode_stress = commands.add_parser("mode_stress", help="peaks across M1 and the off paths through the top "
                                                           "bench's mode changes")

    idd = commands.add_parser("idd", help="static supply current in each mode")
    idd.add_argument("--current", default="i(vdd)")
    idd.add_argument("--tx", type=span, required=True, metavar="T0:T1")
    idd.add_argument("--rx", type=span, required=True, metavar="T0:T1")

    driver_edge = commands.add_parser("driver_edge", help="10 to 90 % edges of the gate driver's outputs")

    bbm = commands.add_parser("bbm", help="time both switch gates are on")
    bbm.add_argument("--a", default="gate_tx")
    bbm.add_argument("--b", default="gate_rx")
    bbm.add_argument("--threshold", type=number, default=0.3)

    arms_bench = commands.add_parser("arms", help="resistor factors and time constants of the arms, runs ngspice")
    model_bench = commands.add_parser("model", help="fits the real-number model and compares it with the "
                                                    "transistors, runs ngspice and Icarus")
    model_bench.add_argument("--ceiling", type=number, default=model.COMPRESSION_CEILING_DBM, metavar="DBM",
                             help="highest power of the compression sweep (default: %(default)s)")
    merge = commands.add_parser("merge_check", help="the whole switch on the merged core against every finger, "
                                                    "runs ngspice")
    merge.add_argument("--fingers", default=merge_check.FINGERS, metavar="SPICE",
                       help="the per-finger netlist of the core (default: %(default)s)")
    merge.add_argument("--top", default=merge_check.TOP, metavar="CELL",
                       help="the whole switch, circuits/CELL.spice, whose XCORE names the core (default: %(default)s)")

    stress_bench = commands.add_parser("stress", help="voltage across every switch device and harmonics "
                                                      "at the antenna under the PA's tone, runs ngspice")
    stress_bench.add_argument("--dbm", type=number, required=True,
                              help="rated power of the PA, available from 50 ohm")
    stress_bench.add_argument("--steps-per-period", type=int, default=stress.TONE_STEPS_PER_PERIOD,
                              help="time steps per period in the two runs at the rated power")
    stress_bench.add_argument("--sweep-steps-per-period", type=int, default=stress.SWEEP_STEPS_PER_PERIOD,
                              help="time steps per period in the power sweep")
    iip3 = commands.add_parser("iip3", help="input third-order intercept from two-tone transients, runs ngspice")
    iip3.add_argument("--dbm", type=number, nargs="+", default=list(intermod.LEVELS_DBM), metavar="DBM",
                      help="available power of each tone at every level (default: %(default)s)")
    iip3.add_argument("--floor-dbm", type=number, default=intermod.FLOOR_DBM, metavar="DBM",
                      help="a level well below the others, where IM3 shows the models' floor (default: %(default)s)")
    iip3.add_argument("--steps-per-period", type=int, default=intermod.STEPS_PER_PERIOD,
                      help="time steps per period of 2.44 GHz")
    for command in (arms_bench, model_bench, stress_bench, iip3):
        command.add_argument("--top", default=TOP, metavar="NAME",
                             help="the variant's top level, circuits/NAME.spice (default: %(default)s)")

    flow = commands.add_parser("flow", help="violations and worst slack of the routed sequencer")
    flow.add_argument("--route", required=True, metavar="JSON", help="metrics of the flow's route step")
    flow.add_argument("--drc", required=True, metavar="LYRDB", help="the flow's KLayout DRC report")
    flow.add_argument("--slow", required=True, metavar="RPT", help="report_checks at the slow corner")
    flow.add_argument("--fast", required=True, metavar="RPT", help="report_checks at the fast corner")

    sp.add_argument("dir", nargs="?", metavar="DIR", help="bench output folder (default: $SIGNOFF_DIR)")
    for command in (p1db, top, mode_stress, idd, bbm, driver_edge):
        also = f" and ngspice's output as {RUN_LOG}" if command is p1db else ""
        command.add_argument("dir", nargs="?", metavar="DIR",
                             help=f"bench output folder, which also holds the deck that ran there as {RUN_DECK}"
                                  f"{also} (default: $SIGNOFF_DIR)")
    return parser


def command_bench(command, names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set: {command} runs as a signoff command bench")
    return [os.environ[name] for name in names]


def run(args):
    if args.command == "arms":
        folder, header, netlist = command_bench("arms", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        return arms.measure(folder, header, netlist, Path.cwd(), top=args.top)
    if args.command == "model":
        folder, header, netlist, corner, vdd = command_bench(
            "model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"))
        try:
            vdd = positive(vdd)
        except argparse.ArgumentTypeError as error:
            raise MeasurementError(f"SIGNOFF_VDD: {error}") from None
        return model.measure(folder, header, netlist, Path.cwd(), corner, vdd, top=args.top, ceiling=args.ceiling)

    if args.command == "merge_check":
        folder, header, netlist = command_bench("merge_check", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        return merge_check.measure(folder, header, netlist, Path.cwd(), args.fingers, top=args.top)

    if args.command == "stress":
        folder, header, netlist, vdd = command_bench(
            "stress", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
        try:
            vdd = positive(vdd)
        except argparse.ArgumentTypeError as error:
            raise MeasurementError(f"SIGNOFF_VDD: {error}") from None
        return stress.measure(folder, header, netlist, Path.cwd(), vdd, args.dbm, args.steps_per_period,
                              top=args.top, sweep_steps_per_period=args.sweep_steps_per_period)

    if args.command == "iip3":
        folder, header, netlist = command_bench("iip3", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        return intermod.measure(folder, header, netlist, Path.cwd(), args.dbm, args.floor_dbm, args.steps_per_period,
                               top=args.top)

    if args.command == "flow":
        return flow_report.measure(args.route, args.drc, args.slow, args.fast)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no DIR given and SIGNOFF_DIR is not set")
    folder = Path(folder)

    if args.command == "sp":
        net = sparams.network(read_wrdata(folder / "sparams.txt"))
        return sparams.measure(net, args.mode)

    # the transient benches, each checked against the deck that wrote its record
    table = read_wrdata(folder / f"{'top' if args.command == 'mode_stress' else args.command}.txt")
    deck = read_deck(folder / RUN_DECK)
    if args.command == "p1db":
        check_operating_point(read_text(folder / RUN_LOG, "ngspice log"), RUN_LOG, transients=1)
        figures = compression.measure(table, deck, args.freq, args.dwell, args.window,
                                      args.emf, args.load, args.r)
        return {**figures, "op_converged": 1}
    if args.command == "top":
        figures = switching.measure(table, deck, args.tx_freq, args.rx_freq,
                                    args.window, args.stride, args.r, args.tolerance)
        return {**figures, **switching.switch_times(table, deck, args.tx_freq, args.rx_freq,
                                                    args.window, args.envelope_stride)}
    if args.command == "mode_stress":
        return switching.mode_change_stress(table, deck)
    if args.command == "idd":
        return supply.measure(table, deck, args.current, {"tx": args.tx, "rx": args.rx})
    if args.command == "driver_edge":
        return edges.measure(table, deck)
    return overlap.measure(table, deck, args.a, args.b, args.threshold)


def main(argv=None):
    try:
        figures = run(build_parser().parse_args(argv))
        for name, value in figures.items():
            if math.isnan(value):
                raise MeasurementError(f"{name} came out as NaN")
    except MeasurementError as error:
        print(f"error: {error}".replace("\n", " "), file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
