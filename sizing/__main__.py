# Run the sizing study

import argparse
import os
import sys

from . import design


def main():
    parser = argparse.ArgumentParser(description="Size the loop filter and write its cells and report.")
    parser.add_argument("--out", default=".", help="folder to write cells/ and doc/sizing.md into")
    arguments = parser.parse_args()

    study = design.run()
    files = design.cell_files(study)
    files["doc/sizing.md"] = design.report(study)
    for path, text in files.items():
        target = os.path.join(arguments.out, path)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        with open(target, "w") as channel:
            channel.write(text)
        print(f"sizing: wrote {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as problem:
        print(f"sizing: failed: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
