# ==============================================================================
#  __main__.py   prints the hand sizing of one kit
# ==============================================================================

import sys

from rhomemtile.cli import Parser
from rhomemtile.kits import KITS
from rhomemtile.sizing import corner_figures, size_cells


def main(argv):
    parser = Parser(prog="python -m rhomemtile.sizing", description="hand sizing of the gain cells")
    parser.add_argument("kit", help=f"one of {', '.join(sorted(KITS))}")
    kit_name = parser.parse_args(argv).kit
    try:
        sizes = size_cells(kit_name)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2

    print("device     W um    L um")
    for name, size in sizes.items():
        print(f"{name:8s} {size['w']:6.3f}  {size['l']:6.3f}")

    print()
    print("corner  VDD V  VNEG V  '0' V  dV V   C2T fF  C4T fF  I2T pA    I4T pA  "
          "t2T ms     t4T ms  4T/2T")
    for row in corner_figures(kit_name):
        print(f"{row['corner']:6s} {row['vdd_v']:6.2f} {row['vneg_v']:7.2f} {row['v_zero_v']:6.3f} "
              f"{row['swing_v']:5.3f} {row['c_sn_2t_ff']:7.3f} {row['c_sn_4t_ff']:7.3f} "
              f"{row['i_leak_2t_pa']:8.4g} {row['i_leak_4t_pa']:9.4g} "
              f"{row['t_ret_2t_ms']:9.3g} {row['t_ret_4t_ms']:8.3f} {row['ratio_4t_2t']:6.0f}")
    print()
    print("85 C, C dV / I with dV from the written '0' to VDD/2, pre-layout hand estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
