from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
                               keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def write(path, text):
    # write beside the target and rename, so a reader never sees half a file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)
