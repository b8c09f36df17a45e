#pragma once

#include "error.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

// the message of the InputError that the call must throw, or an empty text and a test failure
template <class Call>
std::string input_error_of(Call call, const std::string& what)
{
    try {
        call();
    } catch (const uvt::InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << what << " was read without an InputError";
    return {};
}

// the message begins with FILE:LINE: and mentions the words
inline void expect_message_at(const std::string& message, const std::filesystem::path& file, int line,
                              const std::string& words)
{
    const auto place = file.string() + ":" + std::to_string(line) + ":";
    EXPECT_EQ(message.rfind(place, 0), 0u) << "message: " << message << "\nexpected to start with: " << place;
    EXPECT_NE(message.find(words), std::string::npos) << "message: " << message << "\nexpected to mention: " << words;
}
