"""Shared parts of the outside-CI records"""

import datetime
import re
import subprocess

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (commit or "unknown") + (" with uncommitted changes" if dirty else ""), when


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write_results(doc, title, results):
    """Replace the Results section of a record, keeping the text above it"""
    text = doc.read_text() if doc.is_file() else f"# {title}\n\n"
    head = text.split("## Results")[0].rstrip("\n")
    doc.write_text(head + "\n\n" + "\n".join(results))
