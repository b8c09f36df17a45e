#include <gtest/gtest.h>

TEST(Skipping, Runs)
{
    SUCCEED();
}

TEST(Skipping, SkipsWithoutItsFile)
{
    GTEST_SKIP() << "no_such_file is missing";
}

TEST(Skipping, DISABLED_NeverRuns)
{
    FAIL();
}
