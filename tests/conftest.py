"""Guest-rail test summary"""


def pytest_terminal_summary(terminalreporter):
    """Print the count of deliberate bugs caught, from the mutant test's own output."""
    for outcome in ("passed", "failed"):
        for report in terminalreporter.stats.get(outcome, []):
            if getattr(report, "when", "") != "call":
                continue
            for line in report.capstdout.splitlines():
                if line.startswith("mutants caught:"):
                    terminalreporter.write_line(f"{report.nodeid}: {line}")
