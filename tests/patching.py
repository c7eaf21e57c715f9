"""Fault patches applied to a copy of the project's files."""

import pytest


def apply_patch(patch, root):
    """Apply a unified diff to the files under root; each hunk's old lines must occur exactly once."""
    text = patch.read_text()
    for diff in text.split("\n--- ")[1:]:
        header, *hunks = diff.split("\n@@")
        target = root / header.split("\n")[1].removeprefix("+++ b/").strip()
        content = target.read_text()
        for hunk in hunks:
            lines = hunk.split("\n")[1:]
            old = "".join(line[1:] + "\n" for line in lines if line[:1] in (" ", "-"))
            new = "".join(line[1:] + "\n" for line in lines if line[:1] in (" ", "+"))
            if content.count(old) != 1:
                pytest.fail(f"{patch.name} no longer applies to {target.relative_to(root)}, whose lines\n{old}"
                            f"occur {content.count(old)} times; regenerate it after a re-size (see its first lines)")
            content = content.replace(old, new)
        target.write_text(content)
