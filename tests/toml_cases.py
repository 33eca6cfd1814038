import tomllib

import pytest


class Cases:
    """The TOML cases of one folder, each named by its file's stem."""

    def __init__(self, folder):
        self.folder = folder

    def load(self, name):
        return tomllib.loads((self.folder / f"{name}.toml").read_text())

    def names(self, kind):
        """The cases of one kind, each that the check is known to miss marked as an expected failure."""
        names = []
        for path in sorted(self.folder.glob("*.toml")):
            case = self.load(path.stem)
            if kind in case:
                marks = [pytest.mark.xfail(reason=case["miss"], strict=True)] if "miss" in case else []
                names.append(pytest.param(path.stem, marks=marks))
        return names
