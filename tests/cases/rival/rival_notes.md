<!-- a verdict for tests/test_rival.py -->
The verdict of the test.

Its second paragraph.
