import re
from pathlib import Path

from adpole import kit

SG_BUFFER = "sg13g2_buf_1"


def small_sg13g2_liberty(source, target, edits=()):
    """A copy of an sg13g2 Liberty with its header and sg13g2_buf_1, after the given (pattern, replacement) edits."""
    text = Path(source).read_text()
    first = kit.FIRST_CELL.search(text).start()
    small = text[:first] + "  " + cell_group(text, source, SG_BUFFER) + "\n}\n"
    for pattern, replacement in edits:
        small, count = re.subn(pattern, replacement, small, flags=re.MULTILINE | re.DOTALL)
        assert count > 0, pattern
    Path(target).write_text(small)
    return Path(target)


def cell_group(text, source, cell):
    """The cell group of a Liberty's text, its name quoted or not, from the cell keyword to its closing brace."""
    found = re.search(rf'cell[ \t]*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not found:
        raise ValueError(f"{source} has no cell {cell}")
    return text[found.start():kit._group_end(text, text.index("{", found.start()), source, cell)]


def cut_cells(source, target, cells, note):
    """A copy of a Liberty with its header and the named cells, under a first comment line."""
    text = Path(source).read_text()
    first = kit.FIRST_CELL.search(text).start()
    # the project's Liberty indents a cell group by four spaces
    groups = ["    " + cell_group(text, source, cell) for cell in cells]
    Path(target).write_text(f"/* {note} */\n" + text[:first] + "\n".join(groups) + "\n}\n")
    return Path(target)


# the committed sample of the project's sg13g2 Liberty at typ that tests/test_sta.py times sginv8 on
SGINV8_TYP = Path(__file__).resolve().parent / "cases" / "adpole_sg13g2_typ_inv8.lib"


def main():
    import hashlib

    root = Path(__file__).resolve().parent.parent
    source = root / "build" / "lib" / "typ" / "adpole_sg13g2_typ.lib"
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    note = (f"cut by python tests/liberty_cuts.py from build/lib/typ/adpole_sg13g2_typ.lib (sha256 {digest}): "
            "its header, sg13g2_inv_8 and sg13g2_buf_1")
    print(f"wrote {cut_cells(source, SGINV8_TYP, ('sg13g2_inv_8', 'sg13g2_buf_1'), note)}")


if __name__ == "__main__":
    main()
