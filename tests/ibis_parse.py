"""Reads an IBIS file with pyibis-ami's parser and fails on any error or warning it reports."""
import sys

from pyibisami.ibis.parser import parse_ibis_file

path = sys.argv[1]
with open(path, encoding="ascii") as source:
    message, content = parse_ibis_file(source.read())
if message != "Success!":
    sys.exit(f"FAIL {path}: {message}")
problems = list(content.get("warnings", []))
models = content.get("models", {})
for name in ("culvo_dq", "culvo_rdqs"):
    if name not in models:
        problems.append(f"no [Model] {name}")
if not content.get("components"):
    problems.append("no [Component]")
if problems:
    sys.exit(f"FAIL {path}: " + "; ".join(problems))
print(f"{path}: read by pyibis-ami, models {', '.join(sorted(models))}")
