#!/usr/bin/env python3
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402


def compose(body, corner):
    text = body.read_text()
    parts = [f"* {body.stem} at {corner}", spicerun.header_for(corner)]
    parts += [f".include {path}" for path in spicerun.cells_used(text)]
    parts.append(text)
    return "\n".join(parts) + "\n"


def main():
    ap = argparse.ArgumentParser(description='Run a unit deck by hand at one locked corner')
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--timeout", type=int, default=1800)
    args = ap.parse_args()
    body = pathlib.Path(args.deck)
    folder = spicerun.ROOT / "build" / "unit" / body.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / (body.stem + ".sp")
    deck.write_text(compose(body, args.corner))
    try:
        out = spicerun.run(deck, folder, args.timeout)
    except spicerun.SimError as exc:
        print(exc, file=sys.stderr)
        print(f"log: {folder / (body.stem + '.log')}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
