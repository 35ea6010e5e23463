# Layout check results

from dataclasses import dataclass


@dataclass
class Result:
    kind: str
    cell: str
    name: str | None
    passed: bool
    text: str

    @property
    def item(self):
        return f"{self.cell}/{self.name}" if self.name else self.cell

    def line(self):
        status = "ok    " if self.passed else "FAIL "
        return f"{status}{self.kind} {self.item}: {self.text}"


def plural(count, word):
    if count == 1:
        return f"{count} {word}"
    return f"{count} {word[:-1]}ies" if word.endswith("y") else f"{count} {word}s"
