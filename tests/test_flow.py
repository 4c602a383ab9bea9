"""The flow bench's reading of the OpenROAD flow's reports."""

import json
import shutil
import tempfile
import unittest
from pathlib import Path

from bench import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


class FlowReports(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        self.logs = self.work / "logs" / flow.STAGE
        self.reports = self.work / "reports" / flow.STAGE
        self.logs.mkdir(parents=True)
        self.reports.mkdir(parents=True)
        for name in ("5_2_route.json", "6_report.json"):
            shutil.copy(CASES / name, self.logs / name)
        shutil.copy(CASES / "6_finish.rpt", self.reports / "6_finish.rpt")

    def edit(self, name, key, value):
        path = self.logs / name
        metrics = json.loads(path.read_text())
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
        path.write_text(json.dumps(metrics))

    def test_known_reports(self):
        result = flow.figures(self.work)
        self.assertEqual(result["route_violations"], 5)
        self.assertEqual(result["drc_errors"], 3)
        self.assertEqual(result["antenna_pins"], 4)
        self.assertAlmostEqual(result["setup_slack_ns"], 0.250634, places=9)
        self.assertAlmostEqual(result["hold_slack_ns"], -0.0125, places=9)
        self.assertAlmostEqual(result["area_um2"], 72.5938)
        self.assertEqual(result["repair_buffers"], 116)

    def test_power_takes_each_corner_from_its_own_table(self):
        result = flow.figures(self.work)
        self.assertAlmostEqual(result["power_slow_mw"], 0.169, places=6)
        self.assertAlmostEqual(result["power_fast_mw"], 0.254, places=6)

    def test_power_in_the_other_order(self):
        path = self.reports / "6_finish.rpt"
        text = path.read_text().replace("Corner: fast", "Corner: first").replace("Corner: slow", "Corner: fast")
        path.write_text(text.replace("Corner: first", "Corner: slow"))
        power = flow.read_power(path)
        self.assertAlmostEqual(power["slow"], 2.54e-4)
        self.assertAlmostEqual(power["fast"], 1.69e-4)

    def test_missing_report_fails(self):
        (self.logs / "6_report.json").unlink()
        with self.assertRaisesRegex(flow.FlowError, "6_report.json is missing"):
            flow.figures(self.work)

    def test_missing_metric_fails(self):
        self.edit("5_2_route.json", "detailedroute__route__drc_errors", None)
        with self.assertRaisesRegex(flow.FlowError, "has no detailedroute__route__drc_errors"):
            flow.figures(self.work)

    def test_garbled_metric_fails(self):
        self.edit("6_report.json", "finish__timing__hold__ws", "N/A")
        with self.assertRaisesRegex(flow.FlowError, "not a number"):
            flow.figures(self.work)

    def test_garbled_json_fails(self):
        (self.logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
        with self.assertRaisesRegex(flow.FlowError, "not JSON"):
            flow.figures(self.work)

    def test_missing_power_section_fails(self):
        path = self.reports / "6_finish.rpt"
        path.write_text(path.read_text().replace("finish report_power", "finish report_area"))
        with self.assertRaisesRegex(flow.FlowError, "no report_power section"):
            flow.figures(self.work)

    def test_missing_corner_fails(self):
        path = self.reports / "6_finish.rpt"
        path.write_text(path.read_text().replace("Corner: slow", "Corner: typical"))
        with self.assertRaisesRegex(flow.FlowError, "no power total at slow"):
            flow.figures(self.work)

    def test_total_without_corner_fails(self):
        path = self.reports / "6_finish.rpt"
        path.write_text(path.read_text().replace("Corner: fast\n", ""))
        with self.assertRaisesRegex(flow.FlowError, "without its own corner"):
            flow.figures(self.work)


if __name__ == "__main__":
    unittest.main()
