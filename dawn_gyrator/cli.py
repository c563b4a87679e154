import argparse
import sys
from pathlib import Path

from .bench import write_benches
from .design import DesignError, load_design
from .layout import LayoutError, build_layout
from .netlist import write_core
from .spec import SpecError, load_spec


def check(arguments):
    spec = load_spec(arguments.spec)
    load_design(spec.design)
    print(f"{arguments.spec}: {spec.name} on {spec.kit}, L target {spec.l_target_uh:g} uH, "
          f"{spec.current_ua:g} uA budget, {len(spec.corners)} corners")


def build(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    folder = Path(arguments.out) / design.cell
    print(f"schematic  {write_core(design, folder)}")
    for path in write_benches(design, folder):
        print(f"bench      {path}")
    print(f"layout     {build_layout(design, folder)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dawn-gyrator", description="Sizes and builds gyrator-C differential active inductors on sky130A.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="read a spec file and its design file, and report what they ask")
    checking.add_argument("spec")
    checking.set_defaults(run=check)
    building = commands.add_parser("build", help="render the netlist and benches and write the layout")
    building.add_argument("spec")
    building.add_argument("--out", default="build", help="folder for generated files (default build)")
    building.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (SpecError, DesignError, LayoutError) as error:
        print(f"dawn-gyrator: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
