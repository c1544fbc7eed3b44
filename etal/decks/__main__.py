import importlib
import sys

DECKS = {"template": "etal.decks.template", "bulk": "etal.decks.bulk", "diffusion": "etal.decks.diffusion",
         "restoration": "etal.decks.restoration"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in DECKS:
        print(f"usage: python -m etal.decks DECK FILE [options], DECK one of {', '.join(DECKS)}", file=sys.stderr)
        return 2
    return importlib.import_module(DECKS[argv[0]]).main(argv[1:])


sys.exit(main())
