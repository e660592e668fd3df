"""IIP3 gain of the linearizer"""

import sys

from measure.twotone import add_common_options, check_common_options, compare_linearizer
from measure.wrdata import parser, report, resolve

PROGRAM = "linearizer"


def compute(options):
    check_common_options(options)
    folder = options.dir
    return compare_linearizer(
        resolve(options.on_tran, folder),
        resolve(options.on_ac, folder),
        resolve(options.off_tran, folder),
        resolve(options.off_ac, folder),
        options.pin,
        options.f1,
        options.f2,
        options.rs,
        options.rl,
        options.window,
    )


def main(argv=None):
    command_line = parser(PROGRAM, "Two-tone IIP3 with the auxiliary tail on and off, worse product of each.")
    command_line.add_argument("--on-tran", required=True, help="tran file, auxiliary tail on")
    command_line.add_argument("--on-ac", required=True, help="ac file, auxiliary tail on")
    command_line.add_argument("--off-tran", required=True, help="tran file, auxiliary tail off")
    command_line.add_argument("--off-ac", required=True, help="ac file, auxiliary tail off")
    add_common_options(command_line)
    return report(PROGRAM, compute, command_line.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
