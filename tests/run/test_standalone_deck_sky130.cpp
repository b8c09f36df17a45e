#include "standalone_deck_run.h"
#include "test_folder.h"

#include <gtest/gtest.h>

// a second simulation of the worker's cached figure, in the caller's own environment
TEST(StandaloneDeck, Sky130TransferLinMatchesTheWorkersCachedValue)
{
    require_installed("sky130A");
    TestFolder folder("standalone_deck_sky130");
    expect_deck_matches_worker("deck/sky130_nfet.toml", "tt", folder.path(), "");
}
