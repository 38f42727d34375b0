import io
from pathlib import Path

import pytest
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "docs"


def problems(path):
    """Every warning or error docutils gives for a document, as text."""
    stream = io.StringIO()
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": stream, "file_insertion_enabled": False}
    try:
        tree = publish_doctree(path.read_text(), source_path=str(path), settings_overrides=settings)
    except SystemMessage as error:
        return [str(error)]
    found = [line for line in stream.getvalue().splitlines() if line.strip()]
    # a title without its underline reads as a paragraph, which docutils does not warn about
    if not tree.get("title"):
        found.append(f"{path.name}: the document has no title")
    return found


@pytest.mark.parametrize("path", sorted((ROOT / "doc").glob("*.rst")), ids=lambda path: path.name)
def test_document_builds_clean(path):
    assert problems(path) == []


def test_documents_exist():
    assert len(list((ROOT / "doc").glob("*.rst"))) >= 6


def test_clean_case_passes():
    assert problems(CASES / "clean.rst") == []


@pytest.mark.parametrize("name, message", [
    ("short_underline.rst", "Title underline too short"),
    ("table_as_title.rst", "has no title"),
])
def test_broken_case_fails(name, message):
    found = problems(CASES / name)
    assert found and any(message in line for line in found), found


def test_missing_document_fails():
    with pytest.raises(FileNotFoundError):
        problems(CASES / "missing.rst")
