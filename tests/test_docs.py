from pathlib import Path

import docutils.core
import docutils.utils

ROOT = Path(__file__).resolve().parents[1]


def test_datasheet_parses_with_its_tables():
    source = ROOT / "doc" / "datasheet.rst"
    messages = []
    settings = {"report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": 5,
                "warning_stream": False}
    document = docutils.core.publish_doctree(source.read_text(), source_path=str(source),
                                             settings_overrides=settings)
    for node in document.findall():
        if node.tagname == "system_message" and node["level"] >= docutils.utils.Reporter.WARNING_LEVEL:
            messages.append(node.astext())
    assert not messages, "\n".join(messages)
    images = [node["uri"] for node in document.findall() if node.tagname == "image"]
    assert images and all((source.parent / uri).is_file() for uri in images), images
