#include "standalone_deck_run.h"
#include "test_folder.h"

#include <gtest/gtest.h>

// The kit's own .spiceinit loads its OSDI files from $PDK_ROOT/$PDK, so a
// copy of it run with PDK=sky130A looks under sky130A. The written deck and
// .spiceinit name every file by its absolute path and run alike under a
// foreign PDK, an empty PDK_ROOT and an empty HOME.
TEST(Command, StandaloneDeckIgnoresCallerEnvironment)
{
    require_installed("ihp-sg13g2");
    TestFolder folder("standalone_deck_ihp");
    const auto empty = folder / "empty";
    std::filesystem::create_directories(empty);
    EXPECT_NE(uvt::read_text(uvt::load_kit(std::string(UVT_CASES) + "/deck/ihp_nmos.toml").spiceinit).find("$PDK/"),
              std::string::npos)
        << "the kit's .spiceinit no longer depends on PDK, so this test shows nothing";
    expect_deck_matches_worker("deck/ihp_nmos.toml", "tt", folder.path(),
                               "PDK=sky130A PDK_ROOT=" + empty.string() + " HOME=" + empty.string());
}
