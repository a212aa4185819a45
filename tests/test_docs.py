"""The project's documents cite each other by title: every citation of a section of docs/runs.md
("Runs behind the figures") or docs/failures.md ("Design failures met") in the repository's
text files names a section that exists (a title, or the start of one: citations leave the date
out); docs/runs.md's index lists its sections in the file's order; docs/failures.md's notes are
short (what failed, its cause, its fix or that it is open, its runs; the narratives are in
docs/runs.md). Tried on own inputs first (tests/cases/docs_*)."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TEXT = {".md", ".py", ".sp", ".sv", ".svh", ".toml", ".txt", ".tcl", ".sh", ".f", ".sdc", ".cfg", ""}
SKIP = {".git", "build", "__pycache__"}
NOTE_LINES = 6                       # a note of docs/failures.md: at most this many lines

# a citation: the document, then a quoted title ("docs/runs.md, "Title"", "Runs behind the
# figures", section "Title"); line breaks and comment marks inside it are read as spaces
CITE = re.compile(r'(docs/runs\.md|docs/failures\.md|(?<![\w/])failures\.md|(?<![\w/])runs\.md|'
                  r'"Runs behind the figures"|"Design failures met[^"]*")'
                  r'[,:]?\s*(?:sections?\s+)?"([^"]+)"')


def titles(path):
    return [re.sub(r"^#+\s*", "", line).strip() for line in Path(path).read_text().splitlines()
            if line.startswith("#")]


def flatten(text):
    """The text with each line break and the comment mark after it read as one space."""
    return re.sub(r"[ \t]*\n[ \t]*(?:#+(?!#)|\*|//|--|;)?[ \t]*", " ", text)


def citations(text):
    """[(document, title)] of the text's citations; document 'runs' or 'failures'."""
    out = []
    for m in CITE.finditer(flatten(text)):
        doc = "failures" if "failures" in m[1] or "Design failures" in m[1] else "runs"
        out.append((doc, m[2].strip().rstrip(".,;")))
    return out


def unresolved(cites, known):
    """The citations whose title is no section title and begins none."""
    return [(d, t) for d, t in cites if not any(x == t or x.startswith(t) for x in known[d])]


def repository_files(root):
    for path in sorted(root.rglob("*")):
        if any(part in SKIP for part in path.relative_to(root).parts) or not path.is_file():
            continue
        if path.suffix in TEXT and "cases" not in path.relative_to(root).parts[:2] and path.name != "test_docs.py":
            yield path


def index_problems(text):
    """What is wrong with the index at the top of a runs document: [] when each of its lines
    names a section, in the file's order, and no section before the last one listed is missing."""
    lines = text.splitlines()
    if "## Index" not in lines:
        return ["no '## Index' section"]
    start = lines.index("## Index")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    listed = [m[1] for m in (re.match(r"^- \*\*(.+?)\*\*: ", line) for line in lines[start:end]) if m]
    sections = [line[3:] for line in lines[end:] if line.startswith("## ")]
    if not listed:
        return ["the index lists nothing"]
    problems = []
    if listed != sections[:len(listed)]:
        first = next(i for i, (a, b) in enumerate(zip(listed + [None] * len(sections), sections)) if a != b)
        problems.append(f"index line {first + 1}: {listed[first] if first < len(listed) else None!r} "
                        f"where the section is {sections[first]!r}")
    return problems


def long_notes(text, limit=NOTE_LINES):
    """[(first line, lines)] of each note (a `- ` item and its indented lines) longer than limit."""
    out, note = [], None
    for line in text.splitlines():
        if line.startswith("- "):
            note = [line, 1]
            out.append(note)
        elif note and line.startswith("  ") and line.strip():
            note[1] += 1
        else:
            note = None
    return [(first, n) for first, n in out if n > limit]


# ---- the readers on own inputs ----------------------------------------------------------------

def test_citations_are_read_across_lines_and_comment_marks():
    text = (CASES / "docs_citations.txt").read_text()
    assert citations(text) == [("runs", "Cost of CI, third cut"), ("runs", "The final threshold pass at ff"),
                               ("failures", "Driver"), ("runs", "Two lines"), ("failures", "Model"),
                               ("runs", "No such section")]
    known = {"runs": titles(CASES / "docs_runs.md"), "failures": ["Driver", "Model bench and its fault"]}
    assert unresolved(citations(text), known) == [("runs", "No such section")]


def test_index_reader_on_own_documents():
    good = (CASES / "docs_runs.md").read_text()
    assert index_problems(good) == []
    swapped = good.replace("- **Cost of CI, third cut (2026-12-19)**: cost\n- **The final threshold pass at ff**: ff\n",
                           "- **The final threshold pass at ff**: ff\n- **Cost of CI, third cut (2026-12-19)**: cost\n")
    assert swapped != good and index_problems(swapped)
    missing = good.replace("- **The final threshold pass at ff**: ff\n", "")
    assert missing != good and index_problems(missing)
    assert index_problems(good.replace("## Index", "## Contents")) == ["no '## Index' section"]
    # a section appended after the last one listed is allowed
    assert index_problems(good + "\n## Appended later\ntext\n") == []


def test_long_note_reader():
    text = "## Block\n- **A.** one\n  two\n- **B.** one\n" + "".join(f"  {k}\n" for k in range(6))
    assert long_notes(text, 6) == [("- **B.** one", 7)]
    assert long_notes(text, 7) == []


# ---- the project's documents ------------------------------------------------------------------

def test_every_cited_section_exists():
    known = {"runs": titles(ROOT / "docs" / "runs.md"), "failures": titles(ROOT / "docs" / "failures.md")}
    found, missing = 0, []
    for path in repository_files(ROOT):
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            continue
        cites = citations(text)
        found += len(cites)
        missing += [(str(path.relative_to(ROOT)), d, t) for d, t in unresolved(cites, known)]
    assert found > 100, f"only {found} citations read: the reader is broken"
    assert missing == []


def test_runs_index_lists_the_sections_in_order():
    assert index_problems((ROOT / "docs" / "runs.md").read_text()) == []


def test_failure_notes_are_short():
    assert long_notes((ROOT / "docs" / "failures.md").read_text()) == []


def test_moved_narratives_stand_before_the_last_section():
    heads = [line for line in (ROOT / "docs" / "runs.md").read_text().splitlines() if line.startswith("## ")]
    moved = "## Failure narratives moved from docs/failures.md (2026-12-21)"
    assert heads.count(moved) == 1
    assert heads.index(moved) < len(heads) - 1
