# ==============================================================================
# benchlog.py : the 'name = number' lines of a bench's log, for the doc tables
# ==============================================================================

import argparse
import sys
from pathlib import Path


def figures(log_text, error):
    """{name: value} of every 'name = number' line; a value that is not a number raises error."""
    found = {}
    for line in log_text.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip().isidentifier():
            continue
        try:
            found[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise error(f"garbled line: {line!r}") from None
    return found


def table_main(argv, name, default_out, make_text, error):
    """Command line of a table generator: FOLDER RUN_NAME [--out FILE]; 1 on a failed table."""
    parser = argparse.ArgumentParser(prog=f"{name}.py")
    parser.add_argument("folder")
    parser.add_argument("run_name")
    parser.add_argument("--out", default=str(default_out))
    args = parser.parse_args(argv)
    try:
        text = make_text(Path(args.folder), args.run_name)
    except (OSError, error) as failed:
        print(f"{name}: {failed}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


def list_table(comment, header, rows):
    """An RST list-table under a comment line; header and each row are lists of cells."""
    out = [f".. {comment}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        out += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"
