"""The project's own checks (*overtime-ccs: method*, "Checks and budgets"). Each returns a Report; a check that cannot
run fails."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Report:
    name: str
    items: list[tuple[str, bool, str]] = field(default_factory=list)   # (item, passed, detail)
    errors: list[str] = field(default_factory=list)                    # could not run: fails
    notes: list[str] = field(default_factory=list)                     # figures worth printing; judge nothing

    def add(self, item: str, ok: bool, detail: str) -> None:
        self.items.append((item, bool(ok), detail))

    @property
    def ok(self) -> bool:
        return not self.errors and bool(self.items) and all(ok for _, ok, _ in self.items)

    def text(self, verbose: bool = False) -> str:
        """Errors, failed items (every item with verbose) and a summary line."""
        lines = [f"== check {self.name}"]
        lines += [f"ERROR {e}" for e in self.errors]
        if not self.items and not self.errors:
            lines.append("ERROR nothing was checked")
        lines += [f"{'PASS' if ok else 'FAIL'} {it}: {d}" for it, ok, d in self.items if verbose or not ok]
        lines += [f"note: {n}" for n in self.notes]
        n_fail = sum(1 for _, ok, _ in self.items if not ok)
        lines.append(f"{self.name}: {'PASS' if self.ok else 'FAIL'} ({len(self.items)} items, {n_fail} failed, "
                     f"{len(self.errors)} errors)")
        return "\n".join(lines)
