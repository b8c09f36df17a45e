#pragma once

#include <filesystem>
#include <string>

namespace uvt {

std::string sha256_hex(const std::string& bytes);

// 64 lower-case hexadecimal digits, as sha256_hex writes them
bool is_sha256_hex(const std::string& text);
std::string file_sha256(const std::filesystem::path& file);

// Incremental SHA-256. Each piece is added with its length, so that the
// pieces "ab" and "c" hash differently from "a" and "bc".
class KeyHash {
public:
    KeyHash();
    ~KeyHash();
    KeyHash(const KeyHash&) = delete;
    KeyHash& operator=(const KeyHash&) = delete;

    void add(const std::string& piece);
    std::string hex();

private:
    void* context_;
    bool finished_ = false;
};

}
