#!/usr/bin/env python3
# ------------------------------------------------------------------
# picture.py : PNG of a routed block from its GDS
# ------------------------------------------------------------------

import argparse
import os
import sys

import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 675


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 klayout/picture.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", default=os.path.expandvars(
        "$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp"), help="KLayout layer properties")
    args = parser.parse_args(argv)
    for path in (args.gds, args.layers):
        if not os.path.isfile(path):
            print(f"picture: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, WIDTH, HEIGHT)
    print(f"picture: {args.png} from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
