"""Keep the model's parameters of each corner as data: model/corners/CORNER.json from the
parameters.json that the model bench wrote in its run folder at that corner (make model-corners)."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import corners  # noqa: E402
from model.edge import LoopParameters, ModelError  # noqa: E402


def tree():
    """The commit that the run was made on, and whether the tree had changes that the model bench reads."""
    root = Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "analog", "benches", "model", "rtl", "layout",
                              ":(exclude)model/corners"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        return "a tree outside git"
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder at the corner, holding parameters.json")
    parser.add_argument("--corner", required=True, choices=corners.CORNERS)
    parser.add_argument("--tree", help="the tree that the run was made on, when it is not this one as it stands")
    options = parser.parse_args(arguments)
    measured = LoopParameters.from_json(Path(options.run) / "parameters.json")
    file = corners.write(measured, options.corner, f"signoff sim of the model bench on {options.tree or tree()}")
    print(f"wrote {file}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ModelError) as error:
        print(f"model_corners failed: {error}", file=sys.stderr)
        sys.exit(1)
