import argparse
import importlib
import sys
from pathlib import Path

from .blocks import BLOCKS, BlockError, block
from .spice import NetlistError


def _block(args):
    try:
        return block(args.block)
    except BlockError as error:
        raise SystemExit(f"cobsizer: {args.command}: {error}")


def _layout_params(args):
    from .layout_params import tcl_dict
    try:
        with open(args.netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"cobsizer: cannot read {args.netlist}: {error.strerror}")
    try:
        sys.stdout.write(tcl_dict(text, args.cell))
    except NetlistError as error:
        raise SystemExit(f"cobsizer: {args.netlist}: {error}")


def _crossings(args):
    from .crossings import crossings_config
    described = _block(args)
    try:
        with open(args.limits) as handle:
            text, count = crossings_config(handle.read(), args.config, described)
    except OSError as error:
        raise SystemExit(f"cobsizer: cannot read {args.limits}: {error.strerror}")
    except (KeyError, ValueError) as error:
        raise SystemExit(f"cobsizer: {args.limits}: no usable [[corner]] table ({error})")
    sys.stdout.write(text)
    print(f"cobsizer: {count} crossings besides the locked corners", file=sys.stderr)


def _tables(args):
    from .kit import KitError
    from .tables import TableError, build
    # Every corner at once by default: five runs on two cores in three rounds would leave one core idle.
    jobs = args.jobs or len(args.corners)
    try:
        failures = build(args.out, args.corners, args.temps, args.lengths, jobs, args.kit)
    except (KitError, TableError) as error:
        raise SystemExit(f"cobsizer: tables: {error}")
    for message in failures:
        print(f"cobsizer: {message}", file=sys.stderr)
    if failures:
        raise SystemExit(1)


def _window(args):
    import tomllib
    from .equations import Corner, EquationError, ikrum_window
    try:
        with open(args.core, "rb") as handle:
            core = tomllib.load(handle)
    except OSError as error:
        raise SystemExit(f"cobsizer: cannot read {args.core}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"cobsizer: {args.core}: not TOML ({error})")
    try:
        sides = {}
        for side in ("peak", "return"):
            tables = core.get(side)
            if not isinstance(tables, list) or not tables:
                raise EquationError(f"no [[{side}]] corner")
            sides[side] = [Corner(**table) for table in tables]
        low, high, low_name, high_name = ikrum_window(sides["peak"], sides["return"])
    except (EquationError, TypeError) as error:
        raise SystemExit(f"cobsizer: {args.core}: {error}")
    print(f"Ikrum window {low * 1e9:.2f} to {high * 1e9:.2f} nA: the return row sets the low edge at "
          f"{low_name}, the peak row the high edge at {high_name}")


def _size(args):
    described = _block(args)
    if not described.sizing:
        sized = " and ".join(name for name, other in BLOCKS.items() if other.sizing)
        raise SystemExit(f"cobsizer: size: no sizing for block {described.cell}; the tool sizes {sized}")
    sizing = importlib.import_module(f"cobsizer.sizing.{described.sizing}")
    try:
        for line in sizing.run(args.limits or described.limits, args.choices or described.choices,
                               args.config or described.configuration, args.tables, args.out or described.sizing_file,
                               args.jobs):
            print(line)
    except sizing.SizingError as error:
        raise SystemExit(f"cobsizer: size: {error}")


def _render(args):
    from .render import RenderError, render
    described = _block(args)
    benches = args.benches or described.bench_folder
    try:
        paths = render(args.sizing or described.sizing_file, args.templates, args.schematic, benches, described)
    except RenderError as error:
        raise SystemExit(f"cobsizer: render: {error}")
    print(f"render: wrote {paths[0]} and {len(paths) - 1} testbenches in {benches}")


def _opcheck(args):
    from .kit import KitError
    from .opcheck import OpcheckError, run
    described = _block(args)
    try:
        lines, unlisted = run(args.sizing or described.sizing_file, args.netlist or described.netlist,
                              args.limits or described.limits, args.pending, args.corners,
                              args.out or Path("build/opcheck") / described.cell, args.jobs, described)
    except (OpcheckError, KitError) as error:
        raise SystemExit(f"cobsizer: opcheck: {error}")
    print("\n".join(lines))
    if unlisted:
        raise SystemExit(1)


def _datasheet(args):
    from .datasheet import DatasheetError, run
    if args.block != "csa":
        raise SystemExit(f"cobsizer: datasheet: no datasheet for block {args.block}; the tool writes csa's")
    try:
        print(run(args.report, args.spec, args.limits, args.sizing, args.characterisation, args.out, args.record,
                  args.replay))
    except DatasheetError as error:
        raise SystemExit(f"cobsizer: datasheet: {error}")


def _layoutcheck(args):
    described = _block(args)
    try:
        from .layoutcheck import run
    except ImportError as error:
        raise SystemExit(f"layout: FAIL, the check cannot run without klayout.db ({error})")
    lines, passed = run(args.gds or f"build/gds/{described.cell}.gds", args.cell, described)
    print("\n".join(lines))
    if not passed:
        raise SystemExit(1)


def _model(args):
    from .kit import KitError
    from .model import ModelError, run
    from .opcheck import OpcheckError
    if args.block != "csa":
        raise SystemExit(f"cobsizer: model: no model for block {args.block}; the tool models csa")
    try:
        lines = run(args.netlist, args.sizing, args.limits, args.out, args.work, args.jobs)
    except (ModelError, OpcheckError, KitError) as error:
        raise SystemExit(f"cobsizer: model: {error}")
    print("\n".join(lines))


def _characterise(args):
    if args.block == "bandgap":
        from .devices import DeviceError, run
        from .kit import KitError
        currents = args.currents_ua and [current * 1e-6 for current in args.currents_ua]
        try:
            lines = run(args.limits or "signoff/bandgap.limits.toml", args.out or "build/devices", args.temps,
                        currents, args.lengths, args.jobs, args.kit)
        except (DeviceError, KitError) as error:
            raise SystemExit(f"cobsizer: characterise bandgap: {error}")
        print("\n".join(lines))
        return
    from .characterise import CharacteriseError, run
    if args.block != "csa":
        raise SystemExit(f"cobsizer: characterise: no characterisation for block {args.block}; "
                         "the tool characterises csa and bandgap")
    try:
        lines = run(".", args.sizing, args.limits or "signoff/csa.limits.toml", args.config,
                    args.out or "build/datasheet", args.plots, args.jobs)
    except CharacteriseError as error:
        raise SystemExit(f"cobsizer: characterise: {error}")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cobsizer", description="Sizing and views of the SKY130 pixel's blocks.")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout-params", help="device sizes and nets of a netlist as a Tcl dict")
    layout.add_argument("netlist")
    layout.add_argument("--cell", default="csa")
    layout.set_defaults(run=_layout_params)

    crossings = commands.add_parser("crossings", help="signoff configuration with every crossing of the ranges")
    crossings.add_argument("limits")
    crossings.add_argument("--block", default="csa")
    crossings.add_argument("--config", help="the sign-off configuration to include (default: the block's)")
    crossings.set_defaults(run=_crossings)

    from .kit import CORNERS, KIT
    from .tables import LENGTHS, TEMPERATURES
    tables = commands.add_parser("tables", help="gm/ID tables of the 1.8 V transistors from ngspice")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--corners", nargs="+", default=list(CORNERS))
    tables.add_argument("--temps", nargs="+", type=float, default=list(TEMPERATURES))
    tables.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS))
    tables.add_argument("--jobs", type=int, default=0, help="corners run at once, one single-threaded ngspice each (default: all)")
    tables.add_argument("--kit", default=KIT)
    tables.set_defaults(run=_tables)

    size = commands.add_parser("size", help="size a block from the specification, the tables and the choices")
    size.add_argument("block")
    size.add_argument("--limits", help="default: signoff/<block>.limits.toml")
    size.add_argument("--choices", help="default: designs/<block>/choices.toml")
    size.add_argument("--config", help="the sign-off configuration with the project's own rows "
                                       "(default: signoff/<block>.toml)")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--out", help="default: designs/<block>/sizing.json")
    size.add_argument("--jobs", type=int, default=5)
    size.set_defaults(run=_size)

    render = commands.add_parser("render", help="schematic and testbenches of a block from its sizing")
    render.add_argument("block", nargs="?", default="csa")
    render.add_argument("--sizing", help="default: designs/<block>/sizing.json")
    render.add_argument("--templates", help="template folder (default: the block's templates in the package)")
    render.add_argument("--schematic", help="default: designs/<block>/<block>.sch")
    render.add_argument("--benches", help="folder of the testbenches (default: benches/<block>)")
    render.set_defaults(run=_render)

    opcheck = commands.add_parser("opcheck", help="ngspice operating points held against sizing.json")
    opcheck.add_argument("block", nargs="?", default="csa")
    opcheck.add_argument("--sizing", help="default: designs/<block>/sizing.json")
    opcheck.add_argument("--netlist", help="default: designs/<block>/<block>.spice")
    opcheck.add_argument("--limits", help="default: signoff/<block>.limits.toml")
    opcheck.add_argument("--pending", default="signoff/pending")
    opcheck.add_argument("--corners", nargs="+", help="corner names of the limits (default: all)")
    opcheck.add_argument("--out", help="run folders, one per process corner (default: build/opcheck/<block>)")
    opcheck.add_argument("--jobs", type=int, default=0, help="process corners run at once (default: all)")
    opcheck.set_defaults(run=_opcheck)

    window = commands.add_parser("window", help="Ikrum window of a core from its figures at the corners")
    window.add_argument("core", help="TOML with [[peak]] and [[return]] corners")
    window.set_defaults(run=_window)

    datasheet = commands.add_parser("datasheet", help="datasheet of a block from its sign-off run")
    datasheet.add_argument("block")
    datasheet.add_argument("--report", default="build/signoff/csa/report.json")
    datasheet.add_argument("--spec", default="build/signoff/csa/spec", help="folder with table.md and values.csv")
    datasheet.add_argument("--limits", default="signoff/csa.limits.toml")
    datasheet.add_argument("--sizing", default="designs/csa/sizing.json")
    datasheet.add_argument("--characterisation", default="build/datasheet/characterisation.json")
    datasheet.add_argument("--out", default="designs/csa/datasheet.md")
    datasheet.add_argument("--record", help="folder that keeps the run's files and the design's commit")
    datasheet.add_argument("--replay", help="a --record folder to write the datasheet from, in place of the run")
    datasheet.set_defaults(run=_datasheet)

    layoutcheck = commands.add_parser("layoutcheck", help="layout checks of the GDS, from its own shapes and labels")
    layoutcheck.add_argument("gds", nargs="?", help="default: build/gds/<block>.gds")
    layoutcheck.add_argument("--block", default="csa")
    layoutcheck.add_argument("--cell", help="top cell (default: the block's)")
    layoutcheck.set_defaults(run=_layoutcheck)

    model = commands.add_parser("model", help="corner table of the Verilog-A model from the extracted cell")
    model.add_argument("block")
    model.add_argument("--netlist", default="build/signoff/csa/netlists/csa.spice")
    model.add_argument("--sizing", default="designs/csa/sizing.json")
    model.add_argument("--limits", default="signoff/csa.limits.toml")
    model.add_argument("--out", default="designs/csa/csa_corners.va")
    model.add_argument("--work", default="build/model", help="run folders, one per corner")
    model.add_argument("--jobs", type=int, default=4, help="corners run at once")
    model.set_defaults(run=_model)

    characterise = commands.add_parser("characterise", help="datasheet figures and plots of the extracted CSA (csa), "
                                       "or the bandgap's pnp and resistor over the corners (bandgap)")
    characterise.add_argument("block", help="csa or bandgap")
    characterise.add_argument("--sizing", default="designs/csa/sizing.json")
    characterise.add_argument("--limits", help="corners (default: signoff/csa.limits.toml or signoff/bandgap.limits.toml)")
    characterise.add_argument("--config", default="signoff/csa.toml", help="the sign-off configuration to include")
    characterise.add_argument("--out", help="output folder (default: build/datasheet or build/devices)")
    characterise.add_argument("--plots", default="designs/csa/plots")
    characterise.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    characterise.add_argument("--temps", nargs="+", type=float,
                              help="bandgap: temperatures in °C (default: -40 to 125 in steps of 5, and 27)")
    characterise.add_argument("--currents-ua", nargs="+", type=float,
                              help="bandgap: emitter currents in uA (default: 0.1 0.3 1 3)")
    characterise.add_argument("--lengths", nargs="+", type=float,
                              help="bandgap: lengths in um of sky130_fd_pr__res_xhigh_po_0p35 (default: 10 100)")
    characterise.add_argument("--kit", default=KIT)
    characterise.set_defaults(run=_characterise)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
