from pathlib import Path

import pytest


@pytest.fixture
def spoil(tmp_path):
    """spoil(source, old, new, name) writes source with old replaced once by new to tmp_path/name."""
    def copy(source, old, new, name=None):
        text = Path(source).read_text()
        assert old in text
        path = tmp_path / (name or Path(source).name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text.replace(old, new, 1))
        return path
    return copy


@pytest.fixture
def figures_with():
    """figures_with(found, key, value) is a copy of found with key set to value, or dropped for None."""
    def copy(found, key, value):
        found = dict(found)
        if value is None:
            del found[key]
        else:
            found[key] = value
        return found
    return copy


@pytest.fixture(scope="module")
def linked_tree(tmp_path_factory):
    """A folder whose inputs link to the checkout's, so that runs land in its own build/."""
    from arctrim import ROOT

    folder = tmp_path_factory.mktemp("tree")
    for part in ("design", "signoff", "specs", "templates"):
        (folder / part).symlink_to(ROOT / part)
    return folder
