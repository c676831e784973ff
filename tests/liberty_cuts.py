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
