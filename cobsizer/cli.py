import argparse
import sys

from .spice import NetlistError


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
    try:
        with open(args.limits) as handle:
            text, count = crossings_config(handle.read(), args.config)
    except OSError as error:
        raise SystemExit(f"cobsizer: cannot read {args.limits}: {error.strerror}")
    except (KeyError, ValueError) as error:
        raise SystemExit(f"cobsizer: {args.limits}: no usable [[corner]] table ({error})")
    sys.stdout.write(text)
    print(f"cobsizer: {count} crossings besides the locked corners", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cobsizer", description="Sizing and views of the SKY130 pixel CSA.")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout-params", help="device sizes and nets of a netlist as a Tcl dict")
    layout.add_argument("netlist")
    layout.add_argument("--cell", default="csa")
    layout.set_defaults(run=_layout_params)

    crossings = commands.add_parser("crossings", help="signoff configuration with every crossing of the ranges")
    crossings.add_argument("limits")
    crossings.add_argument("--config", default="signoff/csa.toml")
    crossings.set_defaults(run=_crossings)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
