# moucam behavioural model
