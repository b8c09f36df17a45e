#include <gtest/gtest.h>

#include <iostream>
#include <memory>
#include <string>

namespace {

using ::testing::TestEventListener;
using ::testing::TestInfo;
using ::testing::TestPartResult;
using ::testing::TestSuite;
using ::testing::UnitTest;

bool disabled(const std::string& name)
{
    return name.rfind("DISABLED_", 0) == 0;
}

std::string full_name(const TestInfo& test)
{
    return std::string(test.test_suite_name()) + "." + test.name();
}

// GoogleTest's own printer, except that a skipped test is printed as failed, because ctest counts
// any output holding GoogleTest's skip marker as a skip and a skip as passed
class NoSkipPrinter : public TestEventListener {
public:
    explicit NoSkipPrinter(TestEventListener* printer) : printer_(printer) {}

    void OnTestProgramStart(const UnitTest& unit) override { printer_->OnTestProgramStart(unit); }
    void OnTestIterationStart(const UnitTest& unit, int iteration) override
    {
        printer_->OnTestIterationStart(unit, iteration);
    }
    void OnEnvironmentsSetUpStart(const UnitTest& unit) override { printer_->OnEnvironmentsSetUpStart(unit); }
    void OnEnvironmentsSetUpEnd(const UnitTest& unit) override { printer_->OnEnvironmentsSetUpEnd(unit); }
    void OnTestSuiteStart(const TestSuite& suite) override { printer_->OnTestSuiteStart(suite); }
    void OnTestStart(const TestInfo& test) override { printer_->OnTestStart(test); }
    void OnTestDisabled(const TestInfo& test) override { printer_->OnTestDisabled(test); }
    void OnTestPartResult(const TestPartResult& result) override { printer_->OnTestPartResult(result); }
    void OnTestSuiteEnd(const TestSuite& suite) override { printer_->OnTestSuiteEnd(suite); }
    void OnEnvironmentsTearDownStart(const UnitTest& unit) override { printer_->OnEnvironmentsTearDownStart(unit); }
    void OnEnvironmentsTearDownEnd(const UnitTest& unit) override { printer_->OnEnvironmentsTearDownEnd(unit); }
    void OnTestProgramEnd(const UnitTest& unit) override { printer_->OnTestProgramEnd(unit); }

    void OnTestEnd(const TestInfo& test) override
    {
        if (test.result()->Skipped())
            std::cout << "[  FAILED  ] " << full_name(test) << " did not run\n" << std::flush;
        else
            printer_->OnTestEnd(test);
    }

    void OnTestIterationEnd(const UnitTest& unit, int iteration) override
    {
        if (unit.skipped_test_count() == 0)
            printer_->OnTestIterationEnd(unit, iteration);
        else
            std::cout << "[==========] " << unit.test_to_run_count() << " tests, " << unit.skipped_test_count()
                      << " of them did not run\n" << std::flush;
    }

private:
    std::unique_ptr<TestEventListener> printer_;
};

// disabled and skipped tests
int tests_not_run(const UnitTest& unit)
{
    int count = 0;
    for (int s = 0; s < unit.total_test_suite_count(); ++s) {
        const auto& suite = *unit.GetTestSuite(s);
        for (int t = 0; t < suite.total_test_count(); ++t) {
            const auto& test = *suite.GetTestInfo(t);
            if (disabled(suite.name()) || disabled(test.name())) {
                std::cerr << full_name(test) << " is disabled, and a test that cannot run fails\n";
                ++count;
            } else if (test.result()->Skipped()) {
                std::cerr << full_name(test) << " skipped, and a test that cannot run fails\n";
                ++count;
            }
        }
    }
    return count;
}

}

// A test program fails when any of its tests is disabled or skipped, or when no test matches its filter.
int main(int argc, char** argv)
{
    ::testing::InitGoogleTest(&argc, argv);
    auto& listeners = UnitTest::GetInstance()->listeners();
    listeners.Append(new NoSkipPrinter(listeners.Release(listeners.default_result_printer())));

    const int status = RUN_ALL_TESTS();
    if (GTEST_FLAG_GET(list_tests))
        return status;

    const auto& unit = *UnitTest::GetInstance();
    int not_run = tests_not_run(unit);
    if (unit.test_to_run_count() == 0) {
        std::cerr << "no test matches the filter '" << GTEST_FLAG_GET(filter)
                  << "', and a test that cannot run fails\n";
        ++not_run;
    }
    return status != 0 || not_run > 0 ? 1 : 0;
}
