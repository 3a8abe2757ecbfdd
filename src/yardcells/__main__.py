import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = argv[0] if argv else "build"
    if command == "rules":
        from .rules import main as run
        return run(argv[1:])
    if command == "template":
        from .template import main as run
        return run(argv[1:])
    if command == "budget":
        from .budget import main as run
        return run(argv[1:])
    if command == "block":
        from .block import main as run
        return run(argv[1:])
    if command == "netlist":
        from .netlist import main as run
        return run(argv[1:])
    from .build import main as run
    return run(argv)


if __name__ == "__main__":
    sys.exit(main())
