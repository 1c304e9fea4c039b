# ---------------------------------------------------------------------------
# test_memo.py : shared results keyed on their inputs
# ---------------------------------------------------------------------------
import multiprocessing
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import memo  # noqa: E402


def produce_counted(store, counter, digest):
    def produce(folder):
        with open(counter, "a") as handle:
            handle.write("made\n")
        (folder / "result.txt").write_text(digest)
    return memo.shared("unit", digest, produce, store=store)


class Key(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.source = self.folder / "a.sv"
        self.source.write_text("module a; endmodule\n")

    def test_same_inputs_same_key(self):
        self.assertEqual(memo.key("k", ["v1"], [self.source]),
                         memo.key("k", ["v1"], [self.source]))

    def test_one_byte_changes_key(self):
        before = memo.key("k", ["v1"], [self.source])
        self.source.write_text("module b; endmodule\n")
        self.assertNotEqual(before, memo.key("k", ["v1"], [self.source]))

    def test_text_and_kind_change_key(self):
        base = memo.key("k", ["v1"], [self.source])
        self.assertNotEqual(base, memo.key("k", ["v2"], [self.source]))
        self.assertNotEqual(base, memo.key("other", ["v1"], [self.source]))

    def test_text_and_file_are_not_interchangeable(self):
        self.assertNotEqual(memo.key("k", ["x"], []), memo.key("k", [], []))

    def test_missing_file_fails(self):
        with self.assertRaises(memo.MemoError):
            memo.key("k", [], [self.folder / "absent.sv"])

    def test_spice_comments_do_not_count(self):
        first, second = self.folder / "one.sp", self.folder / "two.sp"
        first.write_text("* The cells of bench model\nR1 a b 1k\n")
        second.write_text("* The cells of bench lane\nR1 a b 1k\n")
        self.assertEqual(memo.spice_text(first), memo.spice_text(second))
        second.write_text("* The cells of bench lane\nR1 a b 2k\n")
        self.assertNotEqual(memo.spice_text(first), memo.spice_text(second))

    def test_missing_spice_file_fails(self):
        with self.assertRaises(memo.MemoError):
            memo.spice_text(self.folder / "absent.sp")

    def test_missing_tool_fails(self):
        with self.assertRaises(memo.MemoError):
            memo.tool_version(["no_such_tool_for_memo"])


class Shared(unittest.TestCase):
    def setUp(self):
        self.store = Path(tempfile.mkdtemp())
        self.counter = self.store / "count.txt"

    def made(self):
        return self.counter.read_text().count("made") if self.counter.exists() else 0

    def test_made_once_for_one_key(self):
        first = produce_counted(self.store, self.counter, "d1")
        second = produce_counted(self.store, self.counter, "d1")
        self.assertEqual(first, second)
        self.assertEqual(self.made(), 1)
        self.assertEqual((first / "result.txt").read_text(), "d1")

    def test_each_key_made_apart(self):
        produce_counted(self.store, self.counter, "d1")
        other = produce_counted(self.store, self.counter, "d2")
        self.assertEqual(self.made(), 2)
        self.assertEqual((other / "result.txt").read_text(), "d2")

    def test_failure_is_not_kept(self):
        def fail(folder):
            (folder / "half.txt").write_text("partial")
            raise RuntimeError("produce failed")
        with self.assertRaises(RuntimeError):
            memo.shared("unit", "d3", fail, store=self.store)
        self.assertFalse((self.store / "unit" / "d3" / memo.DONE).exists())
        again = produce_counted(self.store, self.counter, "d3")
        self.assertEqual(self.made(), 1)
        self.assertFalse((again / "half.txt").exists())

    def test_processes_at_once_make_it_once(self):
        context = multiprocessing.get_context("fork")
        workers = [context.Process(target=produce_counted, args=(self.store, self.counter, "d4"))
                   for _ in range(4)]
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join(60)
            self.assertEqual(worker.exitcode, 0)
        self.assertEqual(self.made(), 1)


if __name__ == "__main__":
    unittest.main()
