# ======================================================================
# rules.mk : channel generator, checker and their tests
# ======================================================================

CHANNEL_DIR     := model/channel
CHANNEL_LIBRARY := $(CHANNEL_DIR)/channel.cpp $(CHANNEL_DIR)/channel.h

TOOLS += $(BIN)/channel_gen $(BIN)/channel_check

$(BIN)/channel_gen: $(CHANNEL_DIR)/channel_gen.cpp $(CHANNEL_LIBRARY) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(CHANNEL_DIR)/channel_gen.cpp $(CHANNEL_DIR)/channel.cpp

$(BIN)/channel_check: $(CHANNEL_DIR)/channel_check.cpp $(CHANNEL_LIBRARY) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(CHANNEL_DIR)/channel_check.cpp $(CHANNEL_DIR)/channel.cpp

TESTS += "bash $(CHANNEL_DIR)/test.sh params" \
         "bash $(CHANNEL_DIR)/test.sh checker" \
         "bash $(CHANNEL_DIR)/test.sh loss 9.0" \
         "bash $(CHANNEL_DIR)/test.sh loss 12.0" \
         "bash $(CHANNEL_DIR)/test.sh ac 9.0" \
         "bash $(CHANNEL_DIR)/test.sh ac 12.0" \
         "bash $(CHANNEL_DIR)/test.sh pulse 9.0" \
         "bash $(CHANNEL_DIR)/test.sh pulse 12.0"
