import argparse
import sys

from . import NabixError, UsageError, library, techfile


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def build_parser():
    parser = Parser(prog="nabix", description="Thick-oxide cells and the NAND3 study on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    gen = commands.add_parser("gen", help="build GDS and LEF of cells")
    gen.add_argument("name", help="a cell, a variant, a family (nand3) or all")
    gen.add_argument("--tech", default="tech/sg13g2_hv.py", help="technology and template file")

    check = commands.add_parser("check", help="the kit's DRC and LVS by signoff, passed through")
    check.add_argument("name", help="a cell, a variant, a family (nand3) or all")
    check.add_argument("--config", default="signoff/hvlib.toml", help="signoff configuration")
    return parser


def run_gen(args):
    from . import gen

    cells = library.resolve(args.name)
    if not cells:
        raise UsageError(f"{args.name}: none of its cells is drawn yet")
    tech = techfile.load(args.tech)
    gen.generate(cells, tech, log=lambda text: print(text, file=sys.stderr))
    return 0


def run_check(args):
    import shutil
    import subprocess

    cells = library.resolve(args.name)
    if not cells:
        raise UsageError(f"{args.name}: none of its cells is drawn yet")
    signoff = shutil.which("signoff")
    if not signoff:
        raise NabixError("signoff is not on PATH")
    return subprocess.run([signoff, "run", args.config, "--only", "drc,lvs"]).returncode


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        return {"gen": run_gen, "check": run_check}[args.command](args)
    except NabixError as err:
        print(f"nabix: {err}", file=sys.stderr)
        return err.exit_code
