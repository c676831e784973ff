import re
from pathlib import Path

from adpole import kit

SG_BUFFER = "sg13g2_buf_1"


def small_sg13g2_liberty(source, target, edits=()):
    """A copy of an sg13g2 Liberty with its header and sg13g2_buf_1, after the given (pattern, replacement) edits."""
    text = Path(source).read_text()
    first = kit.FIRST_CELL.search(text).start()
    start = text.index(f"cell ({SG_BUFFER})")
    end = kit._group_end(text, text.index("{", start), source, SG_BUFFER)
    small = text[:first] + "  " + text[start:end] + "\n}\n"
    for pattern, replacement in edits:
        small, count = re.subn(pattern, replacement, small, flags=re.MULTILINE | re.DOTALL)
        assert count > 0, pattern
    Path(target).write_text(small)
    return Path(target)


def cut_cells(source, target, cells, note):
    """A copy of a Liberty with its header and the named cells, quoted or not, under a first comment line."""
    text = Path(source).read_text()
    first = kit.FIRST_CELL.search(text).start()
    groups = []
    for cell in cells:
        found = re.search(rf'^[ \t]*cell[ \t]*\(\s*"?{re.escape(cell)}"?\s*\)', text, flags=re.MULTILINE)
        if not found:
            raise ValueError(f"{source} has no cell {cell}")
        end = kit._group_end(text, text.index("{", found.start()), source, cell)
        groups.append(text[found.start():end])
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
