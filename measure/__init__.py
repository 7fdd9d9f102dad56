import sys


def run_post(main, name):
    """Run a bench post; a missing or unreadable result exits non-zero with its reason."""
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
