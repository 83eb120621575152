import io
import os
import unittest

import docutils.core

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class ReviewTable(unittest.TestCase):
    def test_renders_without_warnings(self):
        with open(os.path.join(ROOT, "doc", "design_review.rst")) as handle:
            source = handle.read()
        warnings = io.StringIO()
        docutils.core.publish_doctree(source, settings_overrides={"warning_stream": warnings, "report_level": 1,
                                                                  "halt_level": 5})
        self.assertEqual(warnings.getvalue(), "")

    def test_a_broken_table_is_reported(self):
        warnings = io.StringIO()
        docutils.core.publish_doctree("Title\n=====\n\n.. list-table::\n\n   * - a\n   * - |Z|\n",
                                      settings_overrides={"warning_stream": warnings, "report_level": 1,
                                                          "halt_level": 5})
        self.assertIn("Undefined substitution", warnings.getvalue())


if __name__ == "__main__":
    unittest.main()
