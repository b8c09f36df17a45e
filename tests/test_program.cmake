# The shared main in test_main.cpp fails a program with a disabled or skipped test and never prints
# GoogleTest's skip marker, which ctest would count as passed. The discovered tests are never marked
# disabled, so a disabled test runs and fails.
function(discover_test_program name)
  gtest_discover_tests(${name} PROPERTIES DISABLED FALSE)
endfunction()
